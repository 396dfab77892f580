import math
import os
import subprocess
import sys

import control
import numpy as np
import pytest

from conftest import ROOT
from shrike.extract import (ExtractError, fit_loop, loop_margins, main, read_loop, read_step,
                            settling_time)

TWO_PI = 2.0 * math.pi


def w(f_hz):
    return TWO_PI * f_hz


def sweep(f_lo=10.0, f_hi=10e9, per_decade=50):
    """The loop bench's sweep."""
    n = int(round(per_decade * math.log10(f_hi / f_lo))) + 1
    return np.logspace(math.log10(f_lo), math.log10(f_hi), n)


def response(sys_tf, f):
    return control.frequency_response(sys_tf, w(f)).complex


def two_pole_one_zero(a0=1e4, p1=1.5e3, p2=20e6, z=-60e6):
    """T = A0 (1 - s/z) / ((1 + s/p1)(1 + s/p2)) in Hz; z < 0 is a left-half-plane zero."""
    s = control.tf("s")
    return a0 * (1 - s / w(z)) / ((1 + s / w(p1)) * (1 + s / w(p2)))


# loop margins

# Linear interpolation between samples 0.02 decade apart errs by at most 1e-4 in UGB and
# 7e-3 deg in phase for these loops, so the bounds are about three times that.
UGB_REL = 5e-4
PM_DEG = 0.02


@pytest.mark.parametrize("a0,p1,p2,z", [
    (1e4, 1.5e3, 20e6, -60e6),   # left-half-plane zero above p2, as a tracking nulling resistor
    (1e4, 1.5e3, 20e6, 60e6),    # right-half-plane zero, as with no nulling resistor
    (3e3, 5e3, 12e6, -14e6),     # zero near p2: nearly cancelled
    (1e5, 150.0, 8e6, 200e6),    # low phase margin
])
def test_loop_margins_match_control(a0, p1, p2, z):
    T = two_pole_one_zero(a0, p1, p2, z)
    _, pm_ref, _, wcp = control.margin(T)
    ugb_ref = wcp / TWO_PI
    analytic = 180.0 - math.degrees(math.atan(ugb_ref / p1) + math.atan(ugb_ref / p2)
                                    + math.atan(ugb_ref / z))
    assert pm_ref == pytest.approx(analytic, abs=1e-6)
    f = sweep()
    ugb, pm = loop_margins(f, response(T, f))
    assert ugb == pytest.approx(ugb_ref, rel=UGB_REL)
    assert pm == pytest.approx(pm_ref, abs=PM_DEG)


def test_loop_margins_negative_pm():
    """An unstable loop (three poles close together) has a negative margin, not a wrapped one."""
    s = control.tf("s")
    T = 1e3 / ((1 + s / w(1e5)) * (1 + s / w(2e6)) * (1 + s / w(3e6)))
    _, pm_ref, _, wcp = control.margin(T)
    f = sweep()
    ugb, pm = loop_margins(f, response(T, f))
    assert pm_ref < 0
    assert ugb == pytest.approx(wcp / TWO_PI, rel=UGB_REL)
    assert pm == pytest.approx(pm_ref, abs=PM_DEG)


def test_fit_loop_recovers_poles_and_zero():
    s = control.tf("s")
    a0, p1, p2, z, p3 = 1e4, 1.5e3, 20e6, -60e6, 90e6
    T = a0 * (1 - s / w(z)) / ((1 + s / w(p1)) * (1 + s / w(p2)) * (1 + s / w(p3)))
    f = sweep()
    fit = fit_loop(f, response(T, f))
    assert fit["p1_hz"] == pytest.approx(p1, rel=1e-2)
    assert fit["p2_hz"] == pytest.approx(p2, rel=1e-2)
    assert fit["z_hz"] == pytest.approx(z, rel=1e-2)
    assert fit["p3_hz"] == pytest.approx(p3, rel=1e-2)
    assert fit["a0"] == pytest.approx(a0, rel=1e-2)
    assert fit["err_db"] < 0.01
    assert fit["unresolved"] == []


def test_fit_loop_of_a_two_pole_loop():
    """Only p1 and p2 are asserted: the fit may put p3 and z far away or let them cancel."""
    T = two_pole_one_zero(z=1e15)
    f = sweep()
    fit = fit_loop(f, response(T, f))
    assert fit["p1_hz"] == pytest.approx(1.5e3, rel=1e-2)
    assert fit["p2_hz"] == pytest.approx(20e6, rel=1e-2)
    assert fit["err_db"] < 0.01


@pytest.fixture
def good_loop():
    f = sweep()
    return f, response(two_pole_one_zero(), f)


def test_loop_reversed_sign(good_loop):
    f, T = good_loop
    with pytest.raises(ExtractError, match="reversed sign"):
        loop_margins(f, -T)


def test_loop_missing_trace():
    with pytest.raises(ExtractError, match="missing trace"):
        loop_margins([], [])


def test_loop_flat_constant(good_loop):
    f, _ = good_loop
    with pytest.raises(ExtractError, match="flat trace"):
        loop_margins(f, np.full(f.shape, 5.0 + 0j))


def test_loop_flat_below_one_at_low_frequency(good_loop):
    f, T = good_loop
    with pytest.raises(ExtractError, match="flat trace.*lowest frequency"):
        loop_margins(f, T * 1e-5)


def test_loop_flat_never_crosses(good_loop):
    f, T = good_loop
    keep = f <= 1e6  # the sweep stops below the 12.8 MHz crossing
    with pytest.raises(ExtractError, match="never crosses 1"):
        loop_margins(f[keep], T[keep])


def test_loop_non_finite(good_loop):
    f, T = good_loop
    T = T.copy()
    T[200] = complex("nan")
    with pytest.raises(ExtractError, match="non-finite"):
        loop_margins(f, T)
    f2 = f.copy()
    f2[3] = np.inf
    with pytest.raises(ExtractError, match="non-finite"):
        loop_margins(f2, good_loop[1])


def test_loop_more_than_one_crossing(good_loop):
    """A resonant peak above the UGB lifts |T| back over 1: three crossings, none chosen."""
    s = control.tf("s")
    wn = w(60e6)
    peak = (s**2 + 2 * 0.6 * wn * s + wn**2) / (s**2 + 2 * 0.01 * wn * s + wn**2)
    f = sweep()
    T = response(two_pole_one_zero() * peak, f)
    with pytest.raises(ExtractError, match=r"crosses 1 3 times, at .*MHz"):
        loop_margins(f, T)


# settling

TAU = 40e-9
T0 = 200e-9
DT = 0.5e-9          # the step bench's largest time step
V0, STEP = 0.30, 0.50  # gain 2: input 0.15 V -> 0.40 V, output 0.30 V -> 0.80 V
BAND = 1e-3


def exponential(edge="rise", tau=TAU, step=STEP, v0=V0, t_end=T0 + 2e-6):
    t = np.arange(0.0, t_end + DT / 2, DT)
    sign = 1.0 if edge == "rise" else -1.0
    v = np.where(t < T0, v0, v0 + sign * step * (1.0 - np.exp(-(t - T0) / tau)))
    return t, v


def analytic_settle(tau=TAU, step=STEP, final=V0 + STEP, band=BAND):
    """step * exp(-ts/tau) = band * final  =>  ts = tau ln(step / (band * final))."""
    return tau * math.log(step / (band * abs(final)))


def test_settling_known_tau():
    t, v = exponential()
    assert settling_time(t, v, T0, "rise", STEP) == pytest.approx(analytic_settle(), rel=1e-4)


def test_settling_known_tau_falling_edge():
    t, v = exponential(edge="fall", v0=V0 + STEP)
    ts = settling_time(t, v, T0, "fall", STEP)
    assert ts == pytest.approx(analytic_settle(final=V0), rel=1e-4)


def test_settling_known_tau_with_noise():
    """With m the largest noise after T0, the figure can move no further than
    tau ln(band / (band - m)) later or tau ln((band + m) / band) earlier, plus one sample and
    the noise of the final value's mean."""
    t, v = exponential()
    final = V0 + STEP
    sigma = 2e-4 * final
    rng = np.random.default_rng(20240)
    noise = rng.normal(0.0, sigma, t.size)
    half = BAND * final
    m = float(np.max(np.abs(noise[t >= T0])))
    assert m < half  # else the noise alone could leave the band and no bound holds
    clean = analytic_settle()
    noisy = settling_time(t, v + noise, T0, "rise", STEP)
    slack = DT + TAU * 3 * sigma / math.sqrt(200) / half
    assert clean - TAU * math.log((half + m) / half) - slack <= noisy
    assert noisy <= clean + TAU * math.log(half / (half - m)) + slack
    assert noisy != clean  # the noise was applied


def test_settle_reversed_edge():
    t, v = exponential(edge="fall", v0=V0 + STEP)
    with pytest.raises(ExtractError, match="reversed edge"):
        settling_time(t, v, T0, "rise", STEP)
    t, v = exponential()
    with pytest.raises(ExtractError, match="reversed edge"):
        settling_time(t, v, T0, "fall", STEP)


def test_settle_missing_trace():
    with pytest.raises(ExtractError, match="missing trace"):
        settling_time([], [], T0, "rise", STEP)


def test_settle_flat_trace():
    t, _ = exponential()
    with pytest.raises(ExtractError, match="flat trace"):
        settling_time(t, np.full(t.shape, 0.8), T0, "rise", STEP)
    with pytest.raises(ExtractError, match="flat trace"):  # a dead circuit: all zero
        settling_time(t, np.zeros(t.shape), T0, "rise", STEP)


def test_settle_clipped_step():
    """The output stops 0.4 V up (clipped at a rail) against an expected 0.5 V step."""
    t, v = exponential(step=0.4)
    with pytest.raises(ExtractError, match="clipped step"):
        settling_time(t, v, T0, "rise", STEP)
    t, v = exponential(step=0.6)  # or overshoots to a wrong gain
    with pytest.raises(ExtractError, match="clipped step"):
        settling_time(t, v, T0, "rise", STEP)


def test_settle_within_ten_percent_is_not_clipped():
    t, v = exponential(step=0.46)
    ts = settling_time(t, v, T0, "rise", STEP)
    assert ts == pytest.approx(analytic_settle(step=0.46, final=V0 + 0.46), rel=1e-4)


def test_settle_non_finite():
    t, v = exponential()
    v = v.copy()
    v[500] = np.nan
    with pytest.raises(ExtractError, match="non-finite"):
        settling_time(t, v, T0, "rise", STEP)
    v[500] = np.inf
    with pytest.raises(ExtractError, match="non-finite"):
        settling_time(t, v, T0, "rise", STEP)


def test_settle_not_settled():
    """A loop that rings on: 2 mV at 20 MHz through the final window, against a 0.8 mV band."""
    t, v = exponential()
    v = v + np.where(t > T0, 2e-3 * np.sin(w(20e6) * (t - T0)), 0.0)
    with pytest.raises(ExtractError, match="not settled"):
        settling_time(t, v, T0, "rise", STEP)


def test_settle_record_ends_too_soon():
    t, v = exponential(t_end=T0 + 80e-9)
    with pytest.raises(ExtractError, match="too soon"):
        settling_time(t, v, T0, "rise", STEP)


def test_settle_record_starts_after_t0():
    t, v = exponential()
    keep = t > T0 + 1e-9
    with pytest.raises(ExtractError, match="starts at"):
        settling_time(t[keep], v[keep], T0, "rise", STEP)


# wrdata files and the command line


def wrdata_text(columns, names=None, digits=10):
    """Text as ngspice 45 writes wrdata: "% .{numdgt}e " a value, numdgt 10 under signoff and
    8 by default, and a names line of " %-15s" each with set wr_vecnames."""
    out = []
    if names:
        out.append("".join(f" {n:<15}" for n in names) + "\n")
    for row in zip(*columns):
        out.append("".join(f"{x: .{digits}e} " for x in row) + "\n")
    return "".join(out)


def figures(text):
    out = {}
    for line in text.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"unparsed figure line {line!r}"
        out[name] = float(value)
    return out


def test_wrdata_layout_is_ngspices():
    """Rows that ngspice 45 wrote, for an RC low-pass in plain ngspice and for the loop bench
    under signoff (set wr_singlescale)."""
    plain = (" 1.00000000e+01  9.99999996e-01  1.00000000e+01 -6.28318528e-05 \n"
             " 3.16227766e+01  9.99999961e-01  3.16227766e+01 -1.98691757e-04 \n")
    made = wrdata_text([[1e1, 10**1.5], [0.999999996, 0.999999961], [1e1, 10**1.5],
                        [-6.28318528e-05, -1.98691757e-04]], digits=8)
    assert made == plain
    signoff = " 1.0000000000e+01  3.3240304324e+03 -8.6406854679e+00 \n"
    assert wrdata_text([[10.0], [3.3240304324e+03], [-8.6406854679e+00]]) == signoff
    names = " frequency       re(tloop)       frequency       im(tloop)      \n"
    assert wrdata_text([[], [], [], []], ["frequency", "re(tloop)", "frequency",
                                          "im(tloop)"]) == names


@pytest.mark.parametrize("layout", ["re_im", "complex", "names"])
def test_loop_file_and_command_line(tmp_path, monkeypatch, capsys, layout):
    s = control.tf("s")
    T = 1e4 * (1 - s / w(-60e6)) / ((1 + s / w(1.5e3)) * (1 + s / w(20e6)) * (1 + s / w(90e6)))
    f = sweep()
    tl = response(T, f)
    if layout == "re_im":      # wrdata loop.txt re(tloop) im(tloop)
        text = wrdata_text([f, tl.real, f, tl.imag])
    elif layout == "complex":  # wrdata loop.txt tloop, or re(tloop) im(tloop) with
        text = wrdata_text([f, tl.real, tl.imag])  # set wr_singlescale
    else:                      # set wr_vecnames; wrdata loop.txt re(tloop) im(tloop)
        text = wrdata_text([f, tl.real, f, tl.imag],
                           ["frequency", "re(tloop)", "frequency", "im(tloop)"])
    (tmp_path / "loop.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert main(["loop", "loop.txt", "--suffix", "_g2"]) == 0
    got = figures(capsys.readouterr().out)
    assert list(got) == ["ugb_g2_mhz", "pm_g2_deg", "p2_g2_mhz", "z_g2_mhz", "p3_g2_mhz",
                         "fit_g2_err_db"]
    ugb, pm = loop_margins(f, tl)
    assert got["ugb_g2_mhz"] == pytest.approx(ugb / 1e6, rel=1e-5)  # 6 digits printed
    assert got["pm_g2_deg"] == pytest.approx(pm, rel=1e-5)
    assert got["p2_g2_mhz"] == pytest.approx(20.0, rel=1e-2)
    assert got["z_g2_mhz"] == pytest.approx(-60.0, rel=1e-2)
    assert got["p3_g2_mhz"] == pytest.approx(90.0, rel=1e-2)
    f2, t2 = read_loop(tmp_path / "loop.txt")
    assert np.array_equal(f2, np.array([float(f"{x:.10e}") for x in f]))


def test_settle_file_through_python_m(tmp_path):
    """The bench's post line, run from the root with SIGNOFF_DIR set, as signoff runs it."""
    t, v = exponential()
    (tmp_path / "step.txt").write_text(wrdata_text([t, v]))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run(
        [sys.executable, "-m", "shrike.extract", "settle", "step.txt", "--t0", "200e-9",
         "--edge", "rise", "--step", "0.5"],
        cwd=ROOT, env=env, capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    got = figures(run.stdout)
    assert list(got) == ["settle_ns"]
    assert got["settle_ns"] == pytest.approx(analytic_settle() * 1e9, rel=1e-4)
    tt, vv = read_step(tmp_path / "step.txt")
    assert tt.size == t.size and vv.size == v.size


def test_settle_rerun_move(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, v = exponential()
    (tmp_path / "step.txt").write_text(wrdata_text([t, v]))
    t, v = exponential(tau=1.02 * TAU)
    (tmp_path / "fine.txt").write_text(wrdata_text([t, v]))
    args = ["settle", "step.txt", "--t0", "200e-9", "--edge", "rise", "--step", "0.5",
            "--rerun", "fine.txt"]
    assert main(args) == 0
    got = figures(capsys.readouterr().out)
    assert list(got) == ["settle_ns", "settle_rerun_ns", "settle_rerun_pct"]
    assert got["settle_ns"] == pytest.approx(analytic_settle() * 1e9, rel=1e-4)
    assert got["settle_rerun_ns"] == pytest.approx(analytic_settle(tau=1.02 * TAU) * 1e9,
                                                   rel=1e-4)
    assert got["settle_rerun_pct"] == pytest.approx(2.0, rel=1e-3)


def test_settle_rerun_missing_file_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, v = exponential()
    (tmp_path / "step.txt").write_text(wrdata_text([t, v]))
    args = ["settle", "step.txt", "--t0", "200e-9", "--edge", "rise", "--step", "0.5",
            "--rerun", "fine.txt"]
    assert main(args) == 1
    assert capsys.readouterr().out == ""


def test_command_line_failure_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, v = exponential(step=0.4)  # clipped
    (tmp_path / "step.txt").write_text(wrdata_text([t, v]))
    args = ["settle", "step.txt", "--t0", "200e-9", "--edge", "rise", "--step", "0.5"]
    assert main(args) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "clipped step" in out.err
    assert main(["settle", "absent.txt", *args[2:]]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "no such file" in out.err


@pytest.mark.parametrize("text,match", [
    ("", "empty trace"),
    (" frequency       re(tloop)      \n", "empty trace"),
    (wrdata_text([[1.0, 2.0], [3.0, 4.0]]), "missing trace"),       # re only: no imaginary part
    (wrdata_text([[1.0, 2.0], [3.0, 4.0], [1.0, 2.0], [0.1, 0.2]])
     + "\n" + wrdata_text([[1.0], [3.0], [1.0], [0.1]]), "second sweep"),
    (" 1.0 2.0 nonsense\n", "unparsed line"),
])
def test_loop_file_refused(tmp_path, text, match):
    (tmp_path / "loop.txt").write_text(text)
    with pytest.raises(ExtractError, match=match):
        read_loop(tmp_path / "loop.txt")


def test_loop_file_non_finite(tmp_path, monkeypatch, capsys):
    """ngspice writes nan as 'nan' or '-nan'."""
    f = sweep()
    tl = response(two_pole_one_zero(), f)
    text = wrdata_text([f, tl.real, f, tl.imag]).splitlines(keepends=True)
    text[40] = text[40].replace(text[40].split()[1], "-nan", 1)
    (tmp_path / "loop.txt").write_text("".join(text))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["loop", "loop.txt"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "non-finite" in out.err


def test_step_file_missing_column(tmp_path):
    t, _ = exponential()
    (tmp_path / "step.txt").write_text(wrdata_text([t]))
    with pytest.raises(ExtractError, match="missing trace"):
        read_step(tmp_path / "step.txt")

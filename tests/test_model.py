import math

import control
import numpy as np
import pytest

from shrike import model as m
from shrike.extract import ExtractError
from shrike.make_args import check_step


def single_pole(**changes):
    # closed-loop pole at 5 MHz with beta 0.5; p2 far enough to leave it alone
    values = dict(a0=1e4, beta=0.5, p1_hz=5e6 / (1 + 0.5e4), p2_hz=2e9, z_hz=math.inf,
                  sr_rise=1e12, sr_fall=1e12)
    values.update(changes)
    return m.Model(**values)


def test_single_pole_settling():
    amp = single_pole()
    tau = 1 / (2 * math.pi * 5e6)
    final = amp.settled(0.40)
    moved = final - amp.settled(0.15)
    expected = tau * math.log(moved / (1e-3 * final))
    assert amp.settle_time(0.15, 0.40) == pytest.approx(expected + 0.5e-9, rel=0.01)


def test_settled_output_with_known_offset():
    amp = single_pole(vos=1e-3)
    assert amp.settled(0.40) == pytest.approx(1e4 * 0.401 / (1 + 0.5e4))
    t, v = amp.step(0.15, 0.40)
    assert v[-1] == pytest.approx(amp.settled(0.40), abs=1e-6)
    answer = m.predict(amp, 2, 0.25)
    assert answer["error_mv"] == pytest.approx((amp.settled(0.40) - 0.8) * 1e3)
    assert answer["error_mv"] == pytest.approx(1.84, abs=0.01)


@pytest.mark.parametrize("rise, fall", [(1e6, 2e6), (2e6, 1e6)])
def test_slew_limited_ramp_on_each_edge(rise, fall):
    amp = single_pole(a0=1e5, p1_hz=1e3, sr_rise=rise, sr_fall=fall)
    for start, end, rate in ((0.15, 0.40, rise), (0.40, 0.15, -fall)):
        t, v = amp.step(start, end)
        lo, hi = sorted((2 * start, 2 * end))
        inside = (v > lo + 0.1) & (v < hi - 0.1) & (t > m.T_STEP)
        slope = np.polyfit(t[inside], v[inside], 1)[0]
        assert slope == pytest.approx(rate, rel=0.01)


def test_output_noise_of_a_known_white_density():
    amp = single_pole(vn_white=20e-9)
    gain = amp.a0 / (1 + amp.a0 * amp.beta)
    f1, f2 = m.NOISE_BAND
    fc = 5e6
    expected = 20e-9 * gain * math.sqrt(fc * (math.atan(f2 / fc) - math.atan(f1 / fc)))
    assert amp.output_noise() == pytest.approx(expected, rel=0.02)


def test_noise_fit_recovers_floor_and_corner():
    f = np.logspace(1, 8, 71)
    density = 25e-9 * np.sqrt(1 + 4e4 / f)
    white, corner = m.noise_fit(f, density)
    assert white == pytest.approx(25e-9, rel=1e-3)
    assert corner == pytest.approx(4e4, rel=1e-2)


@pytest.mark.parametrize("bad", [np.array([1e-9, -1e-9]), np.array([1e-9, np.nan])])
def test_noise_fit_refuses_a_garbled_spectrum(bad):
    with pytest.raises(m.ModelError):
        m.noise_fit(np.array([1e3, 1e5]), bad)


@pytest.mark.parametrize("zero_hz", [80e6, -60e6])
def test_fit_recovers_a_known_loop(zero_hz):
    s = control.TransferFunction.s
    known = (2000 * (1 - s / (2 * math.pi * zero_hz))
             / ((1 + s / (2 * math.pi * 4e3)) * (1 + s / (2 * math.pi * 30e6))))
    f = np.logspace(1, 10, 451)
    fitted = m.fit_loop_gain(f, known(2j * math.pi * f))
    assert fitted["t0"] == pytest.approx(2000, rel=1e-3)
    assert fitted["p1_hz"] == pytest.approx(4e3, rel=1e-3)
    assert fitted["p2_hz"] == pytest.approx(30e6, rel=1e-2)
    assert fitted["z_hz"] == pytest.approx(zero_hz, rel=2e-2)
    assert fitted["err_db"] < 0.01


def ramp_trace(rise, fall):
    t = np.linspace(0, 3e-6, 30001)
    v = np.full(t.size, 0.2)
    up = (t > 1e-6) & (t < 2e-6)
    v[up] = np.minimum(0.2 + rise * (t[up] - 1e-6), 0.6)
    down = t >= 2e-6
    v[down] = np.maximum(0.6 - fall * (t[down] - 2e-6), 0.2)
    return t, v


@pytest.mark.parametrize("rise, fall", [(8e6, 12e6), (12e6, 8e6)])
def test_slew_rates_keep_the_edges_apart(rise, fall):
    got = m.slew_rates(*ramp_trace(rise, fall), 1e-6, 2e-6)
    assert got == pytest.approx((rise, fall), rel=1e-3)


def test_slew_rates_refuse_a_flat_or_short_trace():
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(m.ModelError):
        m.slew_rates(t, np.full(t.size, 0.2), 1e-6, 2e-6)
    with pytest.raises(m.ModelError):
        m.slew_rates(t[:5], t[:5], 1e-6, 2e-6)


def test_span_around_the_operating_point():
    x = np.linspace(0, 1, 101)
    error = np.where((x > 0.1) & (x < 0.7), 0.0, 0.1)
    assert m.span(x, error, 0.4) == pytest.approx((0.11, 0.69))
    with pytest.raises(m.ModelError):
        m.span(x, error, 0.9)


LOG = """op idd_g = 2.0e-04
op idd_s = 2.0e-04
op idd_t = 2.0e-04
op vout = 0.7998
op vfb = 0.3999
op vin = 0.4
op vfollow = 0.2001
noise onoise_total = 2.9e-04
"""


def test_read_log():
    values = m.read_log(LOG)
    assert values["vout"] == 0.7998 and values["onoise_total"] == 2.9e-4


@pytest.mark.parametrize("text", [LOG.replace("op vfb = 0.3999\n", ""),
                                  LOG.replace("0.3999", "nonsense"), ""])
def test_read_log_refuses_missing_or_garbled_lines(text):
    with pytest.raises(m.ModelError):
        m.read_log(text)


def test_a_dead_reference_gives_no_model():
    values = m.read_log(LOG.replace("idd_t = 2.0e-04", "idd_t = 1.0e-08"))
    with pytest.raises(m.ModelError):
        m.check_alive(values, 1.8)


def test_fit_refuses_missing_and_garbled_block_output(tmp_path):
    with pytest.raises(ExtractError):
        m.fit(tmp_path, m.read_log(LOG))
    (tmp_path / "model_loop.dat").write_text(" 1.0e+01 2.0e+03 x\n")
    with pytest.raises(ExtractError):
        m.fit(tmp_path, m.read_log(LOG))


def test_predict_at_another_gain_closes_the_same_open_loop():
    amp = single_pole()
    answer = m.predict(amp, 4, 0.1)
    assert answer["beta"] == pytest.approx(0.25)
    assert answer["settled_v"] == pytest.approx(1e4 * 0.25 / (1 + 0.25e4))
    assert answer["settle_ns"] > 0


def test_predict_says_when_a_step_leaves_the_range():
    amp = single_pole(in_low=0.05, in_high=0.7, out_low=0.05, out_high=1.5)
    assert m.predict(amp, 2, 0.7)["out_of_range"]
    assert "settled_v" not in m.predict(amp, 2, 0.7)
    assert m.predict(amp, 2, 0.5)["out_of_range"] == []


@pytest.mark.parametrize("gain, vstep", [("0", "0.5"), ("x", "0.5"), ("0.5", "0.5"),
                                         ("2", "2.5"), ("2", "-0.3"), ("2", "0"),
                                         ("2", "nan")])
def test_bad_arguments_are_refused(gain, vstep):
    with pytest.raises(ValueError):
        check_step(gain, vstep, 1.8)


def test_bad_arguments_exit_before_any_simulation(capsys):
    assert m.predict_main(["--gain", "0"]) == 2
    assert m.predict_main(["--corner", "nokit"]) == 2
    assert m.predict_main(["--vstep", "1.9"]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 3 and all(line.startswith("make model: ") for line in lines)


def write_blocks(folder, supply_drop_from=0.8, node_p=False, supply_slope=0.0):
    # a known amplifier: A = 2000/((1 + s/8 kHz)(1 + s/25 MHz)), a divider of 0.5 with its pole
    # at 40 MHz, 2 ns of lag at the input, and in the variant P over X 3/(1 + s/1 MHz)
    s = control.TransferFunction.s
    w = 2 * math.pi
    amp = 2000 / ((1 + s / (w * 8e3)) * (1 + s / (w * 25e6)))
    divider = 0.5 / (1 + s / (w * 40e6))
    f = np.logspace(1, 10, 451)
    jw = 1j * w * f
    for name, tf in (("model_loop.dat", amp * divider), ("model_fb.dat", divider),
                     ("model_cl.dat", amp / (1 + amp * divider) / (1 + s * 2e-9)),
                     ("model_p.dat", 3 / (1 + s / (w * 1e6)))):
        if name == "model_p.dat" and not node_p:
            continue
        h = tf(jw)
        np.savetxt(folder / name, np.column_stack([f, h.real, h.imag]))
    np.savetxt(folder / "model_slew.dat", np.column_stack(ramp_trace(10e6, 15e6)))
    np.savetxt(folder / "model_noise.dat",
               np.column_stack([f, 25e-9 * np.sqrt(1 + 1e4 / f), 50e-9 * np.ones(f.size)]))
    sweep = np.arange(0, 2.0001, 0.04)
    time = sweep / 2.0 * 200e-6
    supply = np.where(sweep > supply_drop_from, -180e-6 * 0.9, -180e-6)
    supply = supply * (1 + supply_slope * (sweep - 0.5))
    np.savetxt(folder / "model_in_range.dat", np.column_stack([time, sweep, sweep + 1e-4, supply]))
    sweep = np.arange(0, 0.9001, 0.02)
    time = sweep / 0.9 * 200e-6
    out = np.clip(2 * sweep, 0.05, 1.6)
    np.savetxt(folder / "model_out_range.dat", np.column_stack([time, sweep, out]))


def test_fit_of_known_block_output(tmp_path):
    write_blocks(tmp_path)
    values = m.read_log(LOG.replace("op vout = 0.7998", "op vout = 0.8")
                        .replace("op vfb = 0.3999", "op vfb = 0.4"))
    amp, fitted = m.fit(tmp_path, values)
    assert amp.beta == pytest.approx(0.5)
    assert amp.a0 == pytest.approx(2000, rel=1e-3)
    assert amp.p2_hz == pytest.approx(25e6, rel=0.02)
    assert amp.pf_hz == pytest.approx(40e6, rel=1e-3)
    assert amp.tau_in == pytest.approx(2e-9, rel=0.05)
    assert math.isinf(amp.pp_hz)
    assert all(abs(k) < 1e-3 for k in amp.slow_k)
    assert (amp.sr_rise, amp.sr_fall) == pytest.approx((10e6, 15e6), rel=1e-3)
    assert amp.vn_white == pytest.approx(25e-9, rel=1e-3)
    assert amp.in_high == pytest.approx(0.8)
    assert (amp.out_low, amp.out_high) == pytest.approx((0.08, 1.6), abs=0.021)


def test_fit_of_the_variant_takes_node_p(tmp_path):
    write_blocks(tmp_path, node_p=True)
    amp, fitted = m.fit(tmp_path, m.read_log(LOG), node_p=True)
    assert amp.pp_hz == pytest.approx(1e6, rel=1e-3)
    assert fitted["p_gain"] == pytest.approx(3, rel=1e-3)
    assert amp.slow_terms()[0][1] == pytest.approx(1 / (2 * math.pi * amp.pp_hz))
    assert amp.zp_hz == pytest.approx(amp.pp_hz / (1 + amp.slow_terms()[0][0]))


def test_the_variant_needs_node_p(tmp_path):
    write_blocks(tmp_path)
    with pytest.raises((OSError, ExtractError)):
        m.fit(tmp_path, m.read_log(LOG), node_p=True)


def test_node_p_is_a_pole_and_a_zero_of_the_closed_loop():
    # node P's term alone: 1 + k s tau/(1 + s tau) = (1 + s/zp)/(1 + s/pp)
    amp = single_pole(pp_hz=1e6, zp_hz=2e6)
    (k, tau), = amp.slow_terms()
    w = 2j * math.pi * np.array([1e5, 1e6, 3e6])
    assert 1 + k * w * tau / (1 + w * tau) == pytest.approx((1 + w / (2 * math.pi * 2e6))
                                                            / (1 + w / (2 * math.pi * 1e6)))


def test_a_fit_that_asks_for_too_fine_a_step_fails():
    with pytest.raises(m.ModelError, match="time steps"):
        single_pole(p2_hz=1e13).step(0.15, 0.40)


def test_a_starved_tail_ends_the_input_range(tmp_path):
    write_blocks(tmp_path, supply_drop_from=0.6)
    amp, _ = m.fit(tmp_path, m.read_log(LOG))
    assert amp.in_high == pytest.approx(0.6)


def test_a_supply_that_follows_out_starves_nothing(tmp_path):
    # the variant's I_q moves with OUT, 10 % a volt: only the drop at 0.8 V ends the range
    write_blocks(tmp_path, supply_slope=0.1)
    amp, _ = m.fit(tmp_path, m.read_log(LOG))
    assert (amp.in_low, amp.in_high) == pytest.approx((0.0, 0.8))


@pytest.mark.parametrize("name", ["model_in_range.dat", "model_out_range.dat"])
def test_fit_refuses_a_ramp_without_its_time_column(tmp_path, name):
    write_blocks(tmp_path)
    data = np.loadtxt(tmp_path / name)
    np.savetxt(tmp_path / name, data[:, 1:])
    with pytest.raises(m.ModelError):
        m.fit(tmp_path, m.read_log(LOG))

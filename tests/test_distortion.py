import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from shrike.distortion import harmonics, main, read_trace, thd_db
from shrike.extract import ExtractError
from test_extract import figures

F0 = 10e3
PERIOD = 1.0 / F0
OMEGA = 2.0 * math.pi * F0

# the bench's output: 0.85 V mean, 0.3 V peak
MEAN = 0.85
PEAK = 0.3


def time_axis(start=200e-6, periods=2, lead=40e-9, max_step=100e-9, seed=3, locked=False):
    """Irregular steps of up to max_step, as ngspice takes them, from start - lead to exactly
    start + periods whole periods. Locked steps shorten with the signal's slope, in step with
    the fundamental."""
    rng = np.random.default_rng(seed)
    stop = start + periods * PERIOD
    t = [start - lead]
    while t[-1] < stop - 1e-3 * max_step:
        scale = 0.3 + 0.7 * abs(math.sin(OMEGA * t[-1])) if locked else rng.uniform(0.3, 1.0)
        t.append(t[-1] + scale * max_step)
    return np.append(np.array(t[:-1]), stop)


def signal(t, parts=((2, 3e-3, 0.4), (3, 1e-3, math.pi / 2))):
    """MEAN + PEAK sin(w t) + each amplitude sin(k w t + phase)."""
    v = MEAN + PEAK * np.sin(OMEGA * t)
    for k, amplitude, phase in parts:
        v = v + amplitude * np.sin(k * OMEGA * t + phase)
    return v


def wrdata_text(t, v):
    """Two columns as ngspice writes them under signoff (numdgt 10, wr_singlescale)."""
    return "".join(f"{a: .10e} {b: .10e} \n" for a, b in zip(t, v))




def expected_thd(*amplitudes):
    return 20.0 * math.log10(math.sqrt(sum(a * a for a in amplitudes)) / PEAK)


# known answers

def test_known_second_and_third():
    t = time_axis()
    c = harmonics(t, signal(t), F0, periods=2)
    assert c.shape == (11,)
    assert c[0].real == pytest.approx(MEAN, abs=1e-7)
    assert abs(c[1]) == pytest.approx(PEAK, rel=1e-5)
    assert abs(c[2]) == pytest.approx(3e-3, rel=1e-4)
    assert abs(c[3]) == pytest.approx(1e-3, rel=1e-4)
    assert np.all(np.abs(c[4:]) < 3e-8)

    # sin(k w t + phase) correlates to -j exp(j phase)
    assert np.angle(c[2] / -1j) == pytest.approx(0.4, abs=1e-4)
    assert np.angle(c[3] / -1j) == pytest.approx(math.pi / 2, abs=1e-4)

    thd = thd_db(c)
    assert thd == pytest.approx(expected_thd(3e-3, 1e-3), abs=1e-3)
    # the bound above is far tighter than a 2nd counted twice or a 3rd left out
    assert abs(expected_thd(6e-3, 1e-3) - thd) > 1.0
    assert abs(expected_thd(3e-3) - thd) > 0.4


def test_distortion_at_the_limit_level():
    """-70 dBc and -80 dBc on 100 ns steps: the resampling adds no floor near -80 dB."""
    t = time_axis(max_step=100e-9)
    h2, h3 = PEAK * 10 ** (-70 / 20), PEAK * 10 ** (-80 / 20)
    c = harmonics(t, signal(t, ((2, h2, 1.0), (3, h3, -2.0))), F0, periods=2)
    assert thd_db(c) == pytest.approx(expected_thd(h2, h3), abs=0.01)
    assert np.all(np.abs(c[4:]) / PEAK < 10 ** (-110 / 20))


def test_steps_locked_to_the_signal():
    """Steps that follow the waveform's phase make linear resampling distort: under -110 dBc
    at 100 ns."""
    t = time_axis(locked=True)
    c = harmonics(t, signal(t, ()), F0)
    assert np.all(np.abs(c[2:]) / PEAK < 10 ** (-110 / 20))


def test_highest_harmonic_is_counted_and_the_next_is_not():
    t = time_axis()
    v = signal(t, ((10, 1e-3, 0.0), (11, 2e-3, 0.0)))
    assert thd_db(harmonics(t, v, F0, count=10)) == pytest.approx(expected_thd(1e-3), abs=0.01)
    assert thd_db(harmonics(t, v, F0, count=11)) == pytest.approx(expected_thd(1e-3, 2e-3),
                                                                  abs=0.01)


def test_phasors_of_two_windows_agree():
    """Absolute time in the correlation, so the rerun's own time steps compare."""
    a = time_axis(seed=1)
    b = time_axis(seed=2, max_step=50e-9, lead=20e-9)
    ca = harmonics(a, signal(a), F0)
    cb = harmonics(b, signal(b), F0)
    assert abs(ca[1]) == pytest.approx(abs(cb[1]), rel=3e-6)
    assert np.max(np.abs(ca[2:] - cb[2:])) < 3e-8


# traces that give no figure

def test_not_whole_periods():
    t = time_axis(periods=2)
    t = t[t < t[-1] - 0.5 * PERIOD]
    with pytest.raises(ExtractError, match="not a whole number of periods"):
        harmonics(t, signal(t), F0)


def test_first_point_after_the_window_start():
    """ngspice's first point after tstart, with no lead-in: 1.9996 periods are not 2."""
    t = time_axis(lead=-40e-9)
    with pytest.raises(ExtractError, match="not a whole number of periods"):
        harmonics(t, signal(t), F0)


def test_lead_in_longer_than_allowed():
    t = time_axis(lead=0.02 * PERIOD)
    with pytest.raises(ExtractError, match="not a whole number of periods"):
        harmonics(t, signal(t), F0, lead=0.01)
    assert harmonics(t, signal(t), F0, lead=0.03).shape == (11,)


def test_too_short():
    t = time_axis(periods=1)
    t = t[t > t[-1] - 0.6 * PERIOD]
    with pytest.raises(ExtractError, match="too short"):
        harmonics(t, signal(t), F0)


def test_other_number_of_periods_than_expected():
    t = time_axis(periods=2)
    with pytest.raises(ExtractError, match="not the 3 expected"):
        harmonics(t, signal(t), F0, periods=3)


def test_too_coarse_for_the_highest_harmonic():
    t = time_axis(max_step=2e-6)
    with pytest.raises(ExtractError, match="too coarse"):
        harmonics(t, signal(t), F0, count=10)


def test_flat_trace():
    t = time_axis()
    with pytest.raises(ExtractError, match="flat trace"):
        harmonics(t, np.full_like(t, MEAN), F0)


def test_non_finite_value():
    t = time_axis()
    v = signal(t)
    v[100] = np.nan
    with pytest.raises(ExtractError, match="non-finite"):
        harmonics(t, v, F0)


def test_time_not_increasing():
    t = time_axis()
    t[50] = t[49]
    with pytest.raises(ExtractError, match="does not increase"):
        harmonics(t, signal(t), F0)


def test_no_second_harmonic_asked():
    t = time_axis()
    with pytest.raises(ExtractError, match="at least the 2nd"):
        harmonics(t, signal(t), F0, count=1)


# files and the command line

def write(tmp_path, name, t, v):
    (tmp_path / name).write_text(wrdata_text(t, v))


def test_command_line_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    t = time_axis()
    write(tmp_path, "thd.dat", t, signal(t))
    assert main(["thd.dat", "--f0", "10e3", "--periods", "2", "--amplitude", "0.3"]) == 0
    got = figures(capsys.readouterr().out)
    assert list(got) == ["thd_db", "fundamental_v", "h2_dbc", "h3_dbc"]
    assert got["thd_db"] == pytest.approx(expected_thd(3e-3, 1e-3), abs=1e-3)
    assert got["fundamental_v"] == pytest.approx(PEAK, rel=1e-5)
    assert got["h2_dbc"] == pytest.approx(20 * math.log10(3e-3 / PEAK), abs=1e-3)
    assert got["h3_dbc"] == pytest.approx(20 * math.log10(1e-3 / PEAK), abs=1e-3)


def test_command_line_rerun(tmp_path, monkeypatch, capsys):
    """The rerun's 2nd moves by 3 uV against 0.3 V: an error of -100 dB."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = time_axis()
    write(tmp_path, "thd.dat", t, signal(t))
    fine = time_axis(seed=5, max_step=50e-9, lead=20e-9)
    write(tmp_path, "thd_fine.dat", fine, signal(fine, ((2, 3e-3 + 3e-6, 0.4),
                                                       (3, 1e-3, math.pi / 2))))
    assert main(["thd.dat", "--f0", "10e3", "--rerun", "thd_fine.dat"]) == 0
    got = figures(capsys.readouterr().out)
    assert list(got)[4:] == ["thd_rerun_db", "thd_rerun_delta_db", "thd_rerun_error_db"]
    assert got["thd_rerun_db"] == pytest.approx(expected_thd(3e-3 + 3e-6, 1e-3), abs=1e-3)
    assert got["thd_rerun_delta_db"] == pytest.approx(
        expected_thd(3e-3 + 3e-6, 1e-3) - expected_thd(3e-3, 1e-3), rel=0.02)
    assert got["thd_rerun_error_db"] == pytest.approx(-100.0, abs=0.1)


@pytest.mark.parametrize("text,match", [
    ("", "empty trace"),
    (" 2.0e-04 0.85 \n 2.1e-04 garbled \n", "unparsed line"),
    (" 2.0e-04 0.85 0.1 \n 2.1e-04 0.86 0.1 \n", "expected 2"),
    (" 2.0e-04 0.85 \n 2.1e-04 0.86 0.1 \n", "columns"),
])
def test_garbled_file_prints_no_figure(tmp_path, monkeypatch, capsys, text, match):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "thd.dat").write_text(text)
    assert main(["thd.dat", "--f0", "10e3"]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert match in out.err


def test_truncated_file_prints_no_figure(tmp_path, monkeypatch, capsys):
    """A run cut off part-way writes part of its last period."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = time_axis()
    text = wrdata_text(t, signal(t)).splitlines(keepends=True)
    (tmp_path / "thd.dat").write_text("".join(text[: int(0.8 * len(text))]))
    assert main(["thd.dat", "--f0", "10e3"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "not a whole number of periods" in out.err


def test_rerun_that_is_the_same_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = time_axis()
    write(tmp_path, "thd.dat", t, signal(t))
    assert main(["thd.dat", "--f0", "10e3", "--rerun", "thd.dat"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "no second run" in out.err


def test_missing_files_print_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["thd.dat", "--f0", "10e3"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "no such file" in out.err

    t = time_axis()
    write(tmp_path, "thd.dat", t, signal(t))
    assert main(["thd.dat", "--f0", "10e3", "--rerun", "thd_fine.dat"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "thd_fine.dat: no such file" in out.err


def test_wrong_amplitude_prints_no_figure(tmp_path, monkeypatch, capsys):
    """A follower in place of gain 2 gives half the swing."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = time_axis()
    write(tmp_path, "thd.dat", t, MEAN + 0.5 * (signal(t) - MEAN))
    assert main(["thd.dat", "--f0", "10e3", "--amplitude", "0.3"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "more than 10 % off" in out.err


def test_post_line_through_python_m(tmp_path):
    """The bench's post line, run from the root with SIGNOFF_DIR set, as signoff runs it."""
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, "-m", "shrike.distortion", "thd.dat", "--f0", "10e3",
               "--periods", "2", "--amplitude", "0.3", "--rerun", "thd_fine.dat"]
    run = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True,
                         check=False)
    assert run.returncode == 1 and run.stdout == ""

    t = time_axis()
    write(tmp_path, "thd.dat", t, signal(t))
    fine = time_axis(seed=5, max_step=50e-9, lead=20e-9)
    write(tmp_path, "thd_fine.dat", fine, signal(fine))
    run = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True,
                         check=False)
    assert run.returncode == 0, run.stderr
    got = figures(run.stdout)
    assert got["thd_rerun_delta_db"] < 1e-3
    assert got["thd_rerun_error_db"] < -120
    t2, v2 = read_trace(tmp_path / "thd.dat")
    assert t2.size == t.size and v2.size == t.size

import math
from pathlib import Path

import numpy as np
import pytest

from doc import plots

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BASELINE = """copy,view,corner,pm_deg
baseline,extracted,tt,70.1
baseline,extracted,ss_cold,74.0
baseline,extracted,ss_hot,61.5
baseline,extracted,ff_cold,58.2
baseline,extracted,ff_hot,72.9
"""


@pytest.mark.parametrize("values, low, high", [
    ({"tt": 15.2, "ss_cold": 11.8, "ff_cold": 22.4}, "ss_cold", "ff_cold"),
    ({"tt": 15.2, "ss_cold": 22.4, "ff_cold": 11.8}, "ff_cold", "ss_cold"),
])
def test_extremes_both_orders(values, low, high):
    assert plots.extremes(values) == (low, high)


def test_extremes_refuse_nothing_or_nan():
    with pytest.raises(ValueError):
        plots.extremes({})
    with pytest.raises(ValueError):
        plots.extremes({"tt": 15.2, "ss_cold": math.nan})


def test_spread():
    assert plots.spread({"tt": 72.35, "ss_cold": 75.66, "ss_hot": 67.71}) == \
        pytest.approx(7.95)


def test_final_value_is_the_last_window_mean():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 0.5e-6, 0.3, 0.8) + 0.01 * np.clip(t - 0.9e-6, 0, None) / 1e-7
    # a ramp from 0.8 V to 0.81 V over the last 100 ns averages 0.805 V
    assert plots.final_value(t, v) == pytest.approx(0.805, abs=1e-9)
    assert plots.final_value(t, v, window=200e-9) == pytest.approx(0.80250, abs=1e-9)
    with pytest.raises(ValueError):
        plots.final_value(t[:50], v[:50])


def test_baseline_read(tmp_path):
    path = tmp_path / "pm.csv"
    path.write_text(BASELINE)
    series = plots.read_baseline(path, CORNERS)
    assert series == {("baseline", "extracted"): {"tt": 70.1, "ss_cold": 74.0, "ss_hot": 61.5,
                                                  "ff_cold": 58.2, "ff_hot": 72.9}}


@pytest.mark.parametrize("text", [
    "",
    BASELINE.replace("copy,view,corner,pm_deg", "copy,corner,view,pm_deg"),
    BASELINE.replace("61.5", "sixty"),
    BASELINE.replace("61.5", "nan"),
    BASELINE.replace("ff_hot,72.9", "ff_hot,72.9,1"),
    BASELINE.replace("baseline,extracted,ss_hot,61.5\n", ""),
    BASELINE + "baseline,extracted,tt,70.2\n",
    BASELINE.replace("ss_hot", "sf_hot"),
    "copy,view,corner,pm_deg\n",
])
def test_garbled_baseline_fails(tmp_path, text):
    path = tmp_path / "pm.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_baseline(path, CORNERS)


def test_missing_baseline_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_baseline(tmp_path / "pm.csv", CORNERS)


OUTPUT = """loop tt: ugb_mhz=15.19, pm_deg=72.35
loop ss_cold: ugb_mhz=11.78, pm_deg=75.66
row ugb, met on the schematic: 11.78 MHz (at least 10) at ss_cold
Not a sign-off. Schematic of shrike_fb, shrike_bias; runs in build/signoff/plots/x/spec
"""


def test_figures_read():
    figures = plots.read_figures(OUTPUT.splitlines(), ["loop"], ["tt", "ss_cold"])
    assert figures == {("loop", "tt"): {"ugb_mhz": 15.19, "pm_deg": 72.35},
                       ("loop", "ss_cold"): {"ugb_mhz": 11.78, "pm_deg": 75.66}}


@pytest.mark.parametrize("text", [
    OUTPUT.replace("loop ss_cold: ugb_mhz=11.78, pm_deg=75.66\n", ""),
    OUTPUT.replace("loop ss_cold: ugb_mhz=11.78, pm_deg=75.66",
                   "loop ss_cold: ngspice: Error: no such vector; see run.log"),
    "",
])
def test_failed_or_missing_run_fails(text):
    with pytest.raises(plots.PlotError):
        plots.read_figures(text.splitlines(), ["loop"], ["tt", "ss_cold"])


def test_missing_figure_fails():
    runs = {"figures": plots.read_figures(OUTPUT.splitlines(), ["loop"], ["tt", "ss_cold"])}
    assert plots.figure(runs, "loop", "pm_deg", ["tt", "ss_cold"]) == {"tt": 72.35,
                                                                       "ss_cold": 75.66}
    with pytest.raises(plots.PlotError):
        plots.figure(runs, "loop", "settle_ns", ["tt"])


def runs_of(pm):
    return {"figures": {("loop", c): {"pm_deg": value} for c, value in zip(CORNERS, pm)}}


def test_pm_plot_takes_the_baseline_copy(tmp_path, monkeypatch):
    path = tmp_path / "pm.csv"
    path.write_text(BASELINE + BASELINE.splitlines()[1].replace("baseline,", "product,") + "\n")
    monkeypatch.setattr(plots, "BASELINE", path)
    monkeypatch.setattr(plots, "DOC", tmp_path)
    monkeypatch.chdir(ROOT)
    with pytest.raises(plots.PlotError, match="lacks"):
        plots.pm_corners(runs_of([72, 75, 67, 68, 75]), runs_of([73, 76, 68, 69, 76]), CORNERS)
    path.write_text(BASELINE.replace("baseline,", "product,"))
    with pytest.raises(plots.PlotError, match="no line of copy baseline"):
        plots.pm_corners(runs_of([72, 75, 67, 68, 75]), runs_of([73, 76, 68, 69, 76]), CORNERS)
    path.write_text(BASELINE)
    made = plots.pm_corners(runs_of([72, 75, 67, 68, 75]), runs_of([73, 76, 68, 69, 76]),
                            CORNERS)
    assert made == tmp_path / "pm_corners.png" and made.stat().st_size > 0

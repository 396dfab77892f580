import csv
import re

import pytest

from conftest import ROOT
from shrike.baseline import (CELL, CORNERS, FIXED_CELL, BaselineError, bench_figure,
                             compare_cells, extremes, make_copy, read_row, run_problems, spread,
                             table, write_pm)

PM = {"tt": 72.35, "ss_cold": 75.66, "ss_hot": 67.71, "ff_cold": 70.10, "ff_hot": 73.02}

VALUES = """row,where,value,unit,netlist
ugb,tt,15.19,MHz,schematic
pm,tt,72.35,deg,schematic
pm,ss_cold,75.66,deg,schematic
pm,ss_hot,67.71,deg,schematic
pm,ff_cold,70.10,deg,schematic
pm,ff_hot,73.02,deg,schematic
pm_top,tt,72.35,deg,schematic
"""

HEADROOM = [
    "headroom tt: hr_min_v=0.33, rzgm6_a=4.5162, rzgm6_b=3.734\n",
    "headroom ss_cold: hr_min_v=0.30, rzgm6_a=4.41, rzgm6_b=3.26\n",
    "headroom ss_hot: hr_min_v=0.21, rzgm6_a=4.80, rzgm6_b=4.0\n",
    "headroom ff_cold: hr_min_v=0.35, rzgm6_a=4.62, rzgm6_b=3.9\n",
    "headroom ff_hot: hr_min_v=0.31, rzgm6_a=4.75, rzgm6_b=4.1\n",
    "row rz_tracking, met on the schematic: 8.8 % (at most 10) at ss_hot\n",
    "Not a sign-off. Schematic of shrike_fb, shrike_bias, shrike_core; runs in x/spec\n",
]


def test_known_spread():
    assert spread(PM) == pytest.approx(75.66 - 67.71)
    assert extremes(PM) == ("ss_hot", 67.71, "ss_cold", 75.66)


def test_extremes_in_both_orders():
    up = {c: float(i) for i, c in enumerate(CORNERS)}
    down = {c: float(-i) for i, c in enumerate(CORNERS)}
    assert extremes(up) == (CORNERS[0], 0.0, CORNERS[-1], 4.0)
    assert extremes(down) == (CORNERS[-1], -4.0, CORNERS[0], 0.0)
    assert spread(up) == spread(down) == 4.0


def test_spread_needs_every_corner():
    partial = dict(PM)
    del partial["ff_hot"]
    with pytest.raises(BaselineError, match="ff_hot"):
        spread(partial)
    with pytest.raises(BaselineError, match="not finite"):
        spread({**PM, "tt": float("nan")})


def test_read_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert read_row(path, "pm") == PM


@pytest.mark.parametrize("text,match", [
    (VALUES.replace("pm,ff_hot,73.02", "pm,ff_hot,seventy"), "unparsed"),
    (VALUES.replace("pm,ss_hot,67.71,deg,schematic\n", ""), "ss_hot"),
    (VALUES + "pm,tt,72.40,deg,schematic\n", "twice"),
    (VALUES.replace("pm,", "pm_x,"), "no row pm"),
    ("garbled\n", "no header"),
])
def test_read_row_refuses(tmp_path, text, match):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(BaselineError, match=match):
        read_row(path, "pm")


def test_read_row_missing_file(tmp_path):
    with pytest.raises(BaselineError, match="no "):
        read_row(tmp_path / "values.csv", "pm")


def test_bench_figure():
    values = bench_figure(HEADROOM, "headroom", "rzgm6_a")
    assert values == {"tt": 4.5162, "ss_cold": 4.41, "ss_hot": 4.80, "ff_cold": 4.62,
                      "ff_hot": 4.75}
    assert extremes(values)[0::2] == ("ss_cold", "ss_hot")


def test_bench_figure_refuses():
    dead = [ln.replace("rzgm6_a=4.80", "rzgm6_a=none") for ln in HEADROOM]
    with pytest.raises(BaselineError, match="ss_hot"):
        bench_figure(dead, "headroom", "rzgm6_a")
    with pytest.raises(BaselineError, match="ff_cold"):
        bench_figure([ln for ln in HEADROOM if "ff_cold" not in ln], "headroom", "rzgm6_a")
    with pytest.raises(BaselineError, match="0 values"):
        bench_figure(HEADROOM, "headroom", "rzgm6_c")


def test_missed_row_is_no_failure():
    lines = HEADROOM + ["row rz_tracking, missed on the schematic: 60 % (at most 10) at ff_hot\n"]
    problems, missed = run_problems(lines, 1, ("headroom",))
    assert problems == []
    assert missed == [lines[-1].rstrip("\n")]


@pytest.mark.parametrize("lines,status,match", [
    ([ln.replace("hr_min_v=0.21, rzgm6_a=4.80, rzgm6_b=4.0",
                 "the bench exited with 1; see run.log") for ln in HEADROOM], 1, "ss_hot"),
    ([ln for ln in HEADROOM if "ff_hot" not in ln], 0, "no line at ff_hot"),
    (HEADROOM, 1, "exited 1"),
    (HEADROOM, 2, "exited 2"),
])
def test_failed_run(lines, status, match):
    problems, _ = run_problems(lines, status, ("headroom",))
    assert any(match in p for p in problems)


def test_fixed_cell_matches_the_product():
    assert compare_cells((ROOT / CELL).read_text(), (ROOT / FIXED_CELL).read_text()) == []


def test_fixed_cell_departures():
    product = (ROOT / CELL).read_text()
    fixed = (ROOT / FIXED_CELL).read_text()
    resized = re.sub(r"^(XM6 OUT X VSS VSS \S+ w=)\S+", r"\g<1>1.5", fixed, flags=re.M)
    assert resized != fixed
    assert compare_cells(product, resized) == ["XM6 differs from the product's"]
    tracking = fixed.replace("XMZ Y VDD X X", "XMZ Y VZ X X")
    assert compare_cells(product, tracking) == ["XMZ's gate is on VZ, not VDD"]
    body = fixed.replace("XMZ Y VDD X X", "XMZ Y VDD X VSS")
    assert compare_cells(product, body) == ["XMZ's body is on VSS, not X"]
    assert any("cannot read" in p for p in compare_cells(product, "* nothing\n"))


def test_copy(tmp_path):
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / CELL).write_text("product\n")
    (root / FIXED_CELL).write_text("fixed\n")
    (root / "Makefile").write_text("all:\n")
    copy = root / "build" / "baseline"
    copy.mkdir(parents=True)
    (copy / "stale").write_text("old\n")
    missing = make_copy(root, copy, ["Makefile", CELL, "gone.txt"])
    assert missing == ["gone.txt"]
    assert (copy / CELL).read_text() == "fixed\n"
    assert (copy / "Makefile").read_text() == "all:\n"
    assert not (copy / "stale").exists()
    assert not (copy / FIXED_CELL).exists()


def test_table_and_pm_csv(tmp_path):
    baseline = {c: v - 2.0 * i for i, (c, v) in enumerate(PM.items())}
    pm = {("product", "schematic"): PM, ("baseline", "schematic"): baseline}
    rzgm6 = {("product", "schematic"): {c: 4.5 for c in CORNERS}}
    text = table(pm, rzgm6)
    assert "product, schematic: 7.95 deg (75.66 at ss_cold, 67.71 at ss_hot)  (schematic)" in text
    assert "product, schematic: 4.5 (tt) to 4.5 (tt), at tt 4.5  (schematic)" in text
    write_pm(tmp_path / "pm.csv", pm)
    with (tmp_path / "pm.csv").open(newline="") as fh:
        rows = list(csv.DictReader(fh))
    assert list(rows[0]) == ["copy", "view", "corner", "pm_deg"]
    assert len(rows) == 10
    assert rows[-1] == {"copy": "baseline", "view": "schematic", "corner": "ff_hot",
                        "pm_deg": f"{73.02 - 8.0:.4f}"}

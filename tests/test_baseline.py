import csv
import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT
from shrike import baseline as baseline_module
from shrike.baseline import (CELL, CORNERS, FIXED_CELL, BaselineError, bench_figure,
                             bench_names, compare_cells, extremes, make_copy, read_row, runs,
                             run_problems, spread, table, write_pm)
from shrike.variants import VARIANTS, variant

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


# the class-AB variant

AB = VARIANTS["ab"]

TRACKING = [
    "tracking tt: rz_gm=6.0084, gm6_ms=2.9908\n",
    "tracking ss_cold: rz_gm=4.3463, gm6_ms=2.0231\n",
    "tracking ss_hot: rz_gm=6.016, gm6_ms=3.2673\n",
    "tracking ff_cold: rz_gm=6.5333, gm6_ms=3.7791\n",
    "tracking ff_hot: rz_gm=8.155, gm6_ms=3.0044\n",
    "Not a sign-off. Schematic of shrike_bias, shrike_core_ab, shrike_fb; runs in x/spec\n",
]

# the phase-margin part, the same for both variants
PM_TABLE = """phase margin (deg), ac loop slew step benches at the limits' five corners
corner    product, schematic    product, extracted    baseline, schematic   
tt        72.35                 72.35                 72.35                 
ss_cold   75.66                 76.16                 73.66                 
ss_hot    67.71                 68.71                 63.71                 
ff_cold   70.10                 71.60                 64.10                 
ff_hot    73.02                 75.02                 65.02                 

phase-margin spread, greatest less least over the five corners
  product, schematic: 7.95 deg (75.66 at ss_cold, 67.71 at ss_hot)  (schematic)
  product, extracted: 7.45 deg (76.16 at ss_cold, 68.71 at ss_hot)  (extracted)
  baseline, schematic: 9.95 deg (73.66 at ss_cold, 63.71 at ss_hot)  (schematic)

"""

CLASS_A_TABLE = PM_TABLE + """R_Z gm6 in the unity-gain follower (headroom bench), least and greatest
  product, schematic: 4.41 (ss_cold) to 4.8 (ss_hot), at tt 4.52  (schematic)
  baseline, schematic: 3.3 (ss_cold) to 10.3 (ss_hot), at tt 4.51  (schematic)
"""


BASELINE_RZ = {"tt": 6.0084, "ss_cold": 4.3609, "ss_hot": 12.422, "ff_cold": 4.4045,
               "ff_hot": 6.916}

CLASS_AB_TABLE = PM_TABLE + """R_Z (gm6 + gm7) in the unity-gain follower (tracking bench), least and greatest
  product, schematic: 4.35 (ss_cold) to 8.15 (ff_hot), at tt 6.01  (schematic)
  baseline, schematic: 4.36 (ss_cold) to 12.4 (ss_hot), at tt 6.01  (schematic)
"""


def shifted(values, step):
    return {c: v + step * i for i, (c, v) in enumerate(values.items())}


def test_variant_table():
    assert variant("") is variant(None) is variant("a") is VARIANTS["a"]
    assert variant("ab") is AB
    assert (AB.config, AB.core, AB.cell, AB.fixed_cell) == (
        "signoff/shrike_ab.toml", "shrike_core_ab", "cells/shrike_stage2_ab.spice",
        "cells/shrike_stage2_ab_fixed.spice")
    assert (AB.rz_config, AB.rz_bench, AB.rz_figure, AB.pm_row, AB.core_layout) == (
        "signoff/shrike_ab_margins.toml", "tracking", "rz_gm", "pm",
        "build/gds/shrike_core_ab.gds")
    for name in ("abc", "A", "b"):
        with pytest.raises(ValueError, match="unknown variant"):
            variant(name)


@pytest.mark.parametrize("name", list(VARIANTS))
def test_rz_bench_in_its_configuration(name):
    drawn = VARIANTS[name]
    assert drawn.rz_bench in bench_names(drawn.rz_config, ROOT)
    assert drawn.core_layout == f"build/gds/{drawn.core}.gds"


def test_class_a_table_is_unchanged():
    pm = {("product", "schematic"): PM, ("product", "extracted"): shifted(PM, 0.5),
          ("baseline", "schematic"): shifted(PM, -2.0)}
    rz = {("product", "schematic"): bench_figure(HEADROOM, "headroom", "rzgm6_a"),
          ("baseline", "schematic"): {"tt": 4.51, "ss_cold": 3.3, "ss_hot": 10.3,
                                      "ff_cold": 4.0, "ff_hot": 7.9}}
    assert table(pm, rz) == table(pm, rz, VARIANTS["a"]) == CLASS_A_TABLE


def test_runs_of_each_variant(tmp_path):
    copy = tmp_path / "copy"
    assert runs(VARIANTS["a"], tmp_path, copy) == [
        ("product", tmp_path, "signoff/shrike.toml", ("ac", "loop", "slew", "step"),
         "build/signoff/baseline.schematic", True),
        ("product", tmp_path, "signoff/shrike.toml", ("loop",),
         "build/signoff/baseline.extracted", False),
        ("baseline", copy, "signoff/shrike.toml", ("ac", "loop", "slew", "step"),
         "build/signoff/baseline.schematic", True),
    ]
    assert runs(AB, tmp_path, copy) == [
        ("product", tmp_path, "signoff/shrike_ab.toml", ("ac", "loop", "slew", "step"),
         "build/signoff/baseline_ab.schematic", True),
        ("product", tmp_path, "signoff/shrike_ab.toml", ("loop",),
         "build/signoff/baseline_ab.extracted", False),
        ("baseline", copy, "signoff/shrike_ab.toml", ("ac", "loop", "slew", "step"),
         "build/signoff/baseline_ab.schematic", True),
    ]


def test_runs_of_an_undrawn_core(tmp_path):
    undrawn = dataclasses.replace(AB, core_layout=None)
    assert [plan[0] for plan in runs(undrawn, tmp_path, tmp_path / "copy")] == [
        "product", "baseline"]
    assert all(plan[-1] for plan in runs(undrawn, tmp_path, tmp_path / "copy"))


def test_tracking_figure_in_both_orders():
    values = bench_figure(TRACKING, "tracking", "rz_gm")
    assert values == {"tt": 6.0084, "ss_cold": 4.3463, "ss_hot": 6.016, "ff_cold": 6.5333,
                      "ff_hot": 8.155}
    assert extremes(values) == ("ss_cold", 4.3463, "ff_hot", 8.155)
    swapped = [ln.replace("4.3463", "X").replace("8.155", "4.3463").replace("X", "8.155")
               for ln in TRACKING]
    assert extremes(bench_figure(swapped, "tracking", "rz_gm")) == (
        "ff_hot", 4.3463, "ss_cold", 8.155)
    with pytest.raises(BaselineError, match="0 values"):
        bench_figure(TRACKING, "tracking", "rzgm6_a")
    with pytest.raises(BaselineError, match="ss_hot"):
        bench_figure([ln for ln in TRACKING if "ss_hot" not in ln], "tracking", "rz_gm")


def test_class_ab_table():
    pm = {("product", "schematic"): PM, ("product", "extracted"): shifted(PM, 0.5),
          ("baseline", "schematic"): shifted(PM, -2.0)}
    rz = {("product", "schematic"): bench_figure(TRACKING, "tracking", "rz_gm"),
          ("baseline", "schematic"): BASELINE_RZ}
    assert table(pm, rz, AB) == CLASS_AB_TABLE


def test_undrawn_core_table():
    undrawn = dataclasses.replace(AB, core_layout=None)
    pm = {("product", "schematic"): PM, ("baseline", "schematic"): shifted(PM, -2.0)}
    rz = {("product", "schematic"): bench_figure(TRACKING, "tracking", "rz_gm")}
    lines = table(pm, rz, undrawn).splitlines()
    assert lines[1] == ("shrike_core_ab has no layout yet: every run is on the schematic, and "
                        "there is no extracted product run")
    assert "extracted" not in lines[2]
    assert "R_Z (gm6 + gm7) in the unity-gain follower (tracking bench), least and greatest" in lines
    assert "  product, schematic: 4.35 (ss_cold) to 8.15 (ff_hot), at tt 6.01  (schematic)" in lines


def test_class_ab_fixed_cell_matches_the_product():
    product = (ROOT / AB.cell).read_text()
    fixed = (ROOT / AB.fixed_cell).read_text()
    assert compare_cells(product, fixed) == []
    tracking = fixed.replace("XMZ Y VDD X X", "XMZ Y VZ X X")
    assert compare_cells(product, tracking) == ["XMZ's gate is on VZ, not VDD"]
    resized = re.sub(r"^(XM7 OUT P VS7 VDD \S+ w=)\S+", r"\g<1>200", fixed, flags=re.M)
    assert resized != fixed
    assert compare_cells(product, resized) == ["XM7 differs from the product's"]
    # class A's fixed cell is no stand-in for the variant's
    assert compare_cells(product, (ROOT / FIXED_CELL).read_text()) != []


def test_class_ab_copy(tmp_path):
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    (root / AB.cell).write_text("product ab\n")
    (root / AB.fixed_cell).write_text("fixed ab\n")
    (root / CELL).write_text("product a\n")
    copy = root / AB.copy
    assert make_copy(root, copy, [AB.cell, CELL], AB.cell, AB.fixed_cell) == []
    assert (copy / AB.cell).read_text() == "fixed ab\n"
    assert (copy / CELL).read_text() == "product a\n"


def test_bench_names(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "base.toml").write_text('[[bench]]\nname = "ac"\n')
    (tmp_path / "signoff" / "top.toml").write_text(
        'include = "signoff/base.toml"\n\n[[bench]]\nname = "tracking"\n')
    assert bench_names("signoff/top.toml", tmp_path) == {"ac", "tracking"}
    (tmp_path / "signoff" / "base.toml").write_text("[[bench]\n")
    with pytest.raises(BaselineError, match="cannot read"):
        bench_names("signoff/top.toml", tmp_path)


class Refused:
    """Stands in for subprocess where nothing may run."""

    def __getattr__(self, name):
        pytest.fail(f"subprocess.{name} was called")


def test_unknown_variant_runs_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(baseline_module, "subprocess", Refused())
    assert baseline_module.main(["-j", "2", "--variant", "abc"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.splitlines() == [
        "baseline: unknown variant 'abc': the variants are a, ab (empty is class A)"]
    assert list(tmp_path.iterdir()) == []


def project(root: Path, tracking_in: str | None, gds: bool = True) -> list[str]:
    """A project with the variant's cells, its configuration and its margins' configuration,
    the tracking bench in the one named, and the core's GDS unless gds is false. Its tracked
    files are returned."""
    for name in (AB.cell, AB.fixed_cell, "signoff/shrike.limits.toml"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, root / name)
    for config, benches in ((AB.config, ["ac", "loop", "slew", "step"]),
                            (AB.rz_config, ["headroom"])):
        if config == tracking_in:
            benches.append("tracking")
        (root / config).write_text("".join(f'[[bench]]\nname = "{b}"\n\n' for b in benches))
    if gds:
        (root / AB.core_layout).parent.mkdir(parents=True)
        (root / AB.core_layout).write_bytes(b"")
    return [AB.cell, AB.fixed_cell, "signoff/shrike.limits.toml", AB.config, AB.rz_config]


def fake_signoff(calls, pm, rz):
    """A signoff sim that answers from the tables pm and rz, by the folder that it runs in."""

    class Run:
        def __init__(self, cmd, cwd, **kwargs):
            calls.append((cmd, Path(cwd)))
            copy = "baseline" if Path(cwd).name == "baseline_ab" else "product"
            schematic = "--schematic" in cmd
            if not schematic:
                copy += ", extracted"
            out = Path(cwd) / cmd[cmd.index("--out") + 1]
            (out / "spec").mkdir(parents=True)
            (out / "netlists").mkdir()
            if schematic:
                (out / "netlists" / "shrike_core_ab.schematic.spice").write_text("* x\n")
            else:
                (out / "netlists" / "shrike_core_ab.spice").write_text("* extracted x\n")
            rows = "".join(f"pm,{c},{v},deg,schematic\n" for c, v in pm[copy].items())
            (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)
            lines = []
            for bench in cmd[2:cmd.index("--corner")]:
                for corner in CORNERS:
                    if bench == "tracking":
                        lines.append(f"tracking {corner}: rz_gm={rz[copy][corner]}\n")
                    else:
                        lines.append(f"{bench} {corner}: figure=1.0\n")
            cells = ("shrike_bias, shrike_core_ab, shrike_fb" if schematic
                     else "shrike_bias, shrike_fb")
            lines.append(f"Not a sign-off. Schematic of {cells}; "
                         f"runs in {out.relative_to(cwd)}/spec\n")
            self.stdout = iter(lines)

        def wait(self):
            return 0

    return Run


def test_class_ab_baseline(tmp_path, monkeypatch, capsys):
    files = project(tmp_path, tracking_in=AB.rz_config)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(baseline_module, "tracked_files", lambda root: files)
    pm = {"product": PM, "product, extracted": shifted(PM, 0.5), "baseline": shifted(PM, -2.0)}
    rz = {"product": bench_figure(TRACKING, "tracking", "rz_gm"), "baseline": BASELINE_RZ}
    calls = []
    monkeypatch.setattr(baseline_module.subprocess, "Popen", fake_signoff(calls, pm, rz))
    assert baseline_module.main(["-j", "2", "--variant", "ab"]) == 0
    copy = tmp_path / "build" / "baseline_ab"
    assert [(cmd[2:cmd.index("--corner")], where) for cmd, where in calls] == [
        (["signoff/shrike_ab.toml", "ac", "loop", "slew", "step"], tmp_path),
        (["signoff/shrike_ab.toml", "loop"], tmp_path),
        (["signoff/shrike_ab.toml", "ac", "loop", "slew", "step"], copy),
        (["signoff/shrike_ab_margins.toml", "tracking"], tmp_path),
        (["signoff/shrike_ab_margins.toml", "tracking"], copy),
    ]
    assert ["--schematic" in cmd for cmd, _ in calls] == [True, False, True, True, True]
    assert (copy / AB.cell).read_text() == (ROOT / AB.fixed_cell).read_text()
    assert capsys.readouterr().out == CLASS_AB_TABLE
    with (copy / "pm.csv").open(newline="") as fh:
        rows = list(csv.DictReader(fh))
    assert len(rows) == 15
    assert {(row["copy"], row["view"]) for row in rows} == {
        ("product", "schematic"), ("product", "extracted"), ("baseline", "schematic")}


@pytest.mark.parametrize("tracking_in", [AB.config, None])
def test_class_ab_baseline_needs_the_tracking_bench(tmp_path, monkeypatch, capsys, tracking_in):
    files = project(tmp_path, tracking_in)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(baseline_module, "tracked_files", lambda root: files)
    monkeypatch.setattr(baseline_module, "subprocess", Refused())
    assert baseline_module.main(["-j", "2", "--variant", "ab"]) == 1
    err = capsys.readouterr().err
    assert "signoff/shrike_ab_margins.toml has no bench tracking, which prints rz_gm" in err
    assert [path.name for path in (tmp_path / "build").iterdir()] == ["gds"]


def test_class_ab_baseline_needs_the_gds(tmp_path, monkeypatch, capsys):
    files = project(tmp_path, tracking_in=AB.rz_config, gds=False)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(baseline_module, "tracked_files", lambda root: files)
    monkeypatch.setattr(baseline_module, "subprocess", Refused())
    assert baseline_module.main(["-j", "2", "--variant", "ab"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "baseline: no build/gds/shrike_core_ab.gds: run make gds first" in captured.err
    assert not (tmp_path / "build").exists()

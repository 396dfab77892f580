import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from shrike import sim
from shrike.sim import collect, core_tag

SPECS = [
    {"name": "dc_gain", "figure": "ac.gain_db", "min": 66, "unit": "dB"},
    {"name": "pm", "figure": "loop.pm_deg", "min": 55, "unit": "deg"},
    {"name": "pm_top", "figure": "loop.pm_deg", "max": 180, "unit": "deg"},
    {"name": "supply_current", "figure": "supply.idd_ua", "max": 280, "unit": "uA"},
]
LINES = [
    "ac sim: ib_ua=10.003, m_gain=73.326, gain_db=73.326\n",
    "loop sim: ugb_mhz=15.192, pm_deg=72.346, fit_err_db=0.13054\n",
    "row dc_gain, met on the schematic: 73.3256 dB (at least 66) at sim\n",
    "Not a sign-off. Schematic of shrike_bias, shrike_fb; runs in build/run/spec\n",
]
CSV = """row,where,value,unit,netlist
dc_gain,sim,73.3256,dB,schematic
pm,sim,72.3458,deg,schematic
pm_top,sim,72.3458,deg,schematic
"""


@pytest.fixture
def root(tmp_path):
    run = tmp_path / "build" / "run"
    (run / "spec").mkdir(parents=True)
    (run / "netlists").mkdir()
    (run / "spec" / "values.csv").write_text(CSV)
    (run / "netlists" / "shrike_core.spice").write_text("* shrike_core, extracted by Magic\n")
    return tmp_path


def test_rows_first_with_units(root):
    out, problems = collect(LINES, ["ac", "loop"], SPECS, "shrike_core", root)
    assert problems == []
    assert out == [
        "ac.gain_db = 73.3256 dB  (extracted)",
        "loop.pm_deg = 72.3458 deg  (extracted)",
        "",
        "ac.ib_ua = 10.003  (extracted)",
        "ac.m_gain = 73.326  (extracted)",
        "loop.ugb_mhz = 15.192  (extracted)",
        "loop.fit_err_db = 0.13054  (extracted)",
    ]


def test_core_tag(root):
    assert core_tag(LINES[-1], "shrike_core", root) == "extracted"


def test_schematic_core(root):
    (root / "build" / "run" / "netlists" / "shrike_core.spice").unlink()
    (root / "build" / "run" / "netlists" / "shrike_core.schematic.spice").write_text("* x\n")
    lines = LINES[:-1] + [LINES[-1].replace("shrike_bias,", "shrike_bias, shrike_core,")]
    out, problems = collect(lines, ["ac", "loop"], SPECS, "shrike_core", root)
    assert problems == []
    assert out[0] == "ac.gain_db = 73.3256 dB  (schematic)"


def test_last_line_and_netlists_must_agree(root):
    lines = LINES[:-1] + [LINES[-1].replace("shrike_bias,", "shrike_bias, shrike_core,")]
    out, problems = collect(lines, ["ac", "loop"], SPECS, "shrike_core", root)
    assert out == [] and "disagree" in problems[0]


def test_missing_row_figure(root):
    values = root / "build" / "run" / "spec" / "values.csv"
    values.write_text(CSV.replace("pm,sim,72.3458,deg,schematic\n", ""))
    _, problems = collect(LINES, ["ac", "loop"], SPECS, "shrike_core", root)
    assert problems == [f"no figure for row pm (loop.pm_deg) in {values.parent}/values.csv"]


@pytest.mark.parametrize("lines,match", [
    (LINES[:-1] + ["Not a sign-off. Schematic of shrike_bias; runs in build/none/spec\n"],
     "no netlist"),
    (LINES[:-1] + ["SIGNOFF ERROR: no bench\n"], "last line is not understood"),
    ([LINES[0].replace("73.326\n", "none\n"), *LINES[1:]], "ac: ib_ua"),
    ([], "printed nothing"),
])
def test_unreadable_output_is_a_problem(root, lines, match):
    _, problems = collect(lines, ["ac", "loop"], SPECS, "shrike_core", root)
    assert any(match in p for p in problems), problems


def test_missing_values_file(root):
    (root / "build" / "run" / "spec" / "values.csv").unlink()
    out, problems = collect(LINES, ["ac", "loop"], SPECS, "shrike_core", root)
    assert out == [] and "values.csv" in problems[0]


@pytest.mark.parametrize("args", [["--corner", "ss_warm", "ac"],
                                  ["--corner", "tt", "--vdd", "abc", "ac"]])
def test_bad_argument_exits_2(args):
    run = subprocess.run([sys.executable, "-m", "shrike.sim", *args], cwd=ROOT,
                         capture_output=True, text=True, check=False)
    assert run.returncode == 2
    assert run.stdout == ""


# variants

def configs(root):
    (root / "signoff").mkdir()
    limits = (ROOT / "signoff" / "shrike.limits.toml").read_text()
    (root / "signoff" / "shrike.limits.toml").write_text(limits)
    rows = ('[[spec]]\nname = "dc_gain"\nfigure = "ac.gain_db"\nmin = 66\nunit = "dB"\n\n'
            '[[spec]]\nname = "pm"\nfigure = "loop.pm_deg"\nmin = 55\nunit = "deg"\n')
    for name in ("shrike", "shrike_ab"):
        (root / "signoff" / f"{name}.toml").write_text(rows)


class Refused:
    """Stands in for subprocess where nothing may run."""

    def __getattr__(self, name):
        pytest.fail(f"subprocess.{name} was called")


def fake_signoff(calls, schematic_core):
    """A signoff sim that leaves a run with shrike_core and shrike_core_ab, one of them on its
    schematic and the other extracted."""

    class Run:
        def __init__(self, cmd, cwd, **kwargs):
            calls.append(cmd)
            run = Path(cwd) / "build" / "run"
            (run / "spec").mkdir(parents=True, exist_ok=True)
            (run / "netlists").mkdir(exist_ok=True)
            (run / "spec" / "values.csv").write_text(CSV)
            for core in ("shrike_core", "shrike_core_ab"):
                if core == schematic_core:
                    (run / "netlists" / f"{core}.schematic.spice").write_text("* x\n")
                else:
                    (run / "netlists" / f"{core}.spice").write_text(f"* {core}, extracted\n")
            self.stdout = iter(LINES[:-1] + [
                f"Not a sign-off. Schematic of shrike_bias, {schematic_core}; runs in "
                f"build/run/spec\n"])

        def wait(self):
            return 0

    return Run


@pytest.mark.parametrize("variant,config,generated", [
    ("", "signoff/shrike.toml", "build/sim/shrike_sim.toml"),
    ("a", "signoff/shrike.toml", "build/sim/shrike_sim.toml"),
    ("ab", "signoff/shrike_ab.toml", "build/sim/shrike_ab_sim.toml"),
])
@pytest.mark.parametrize("schematic_core", ["shrike_core", "shrike_core_ab"])
def test_each_variant(tmp_path, monkeypatch, capsys, variant, config, generated,
                      schematic_core):
    configs(tmp_path)
    monkeypatch.chdir(tmp_path)
    calls = []
    monkeypatch.setattr(sim.subprocess, "Popen", fake_signoff(calls, schematic_core))
    assert sim.main(["--variant", variant, "--corner", "tt", "ac", "loop"]) == 0
    assert calls == [["signoff", "sim", generated, "ac", "loop", "--corner", "sim", "-j", "2"]]
    assert f'include = "{config}"' in (tmp_path / generated).read_text()
    core = "shrike_core_ab" if variant == "ab" else "shrike_core"
    tag = "schematic" if core == schematic_core else "extracted"
    out = capsys.readouterr().out.splitlines()
    assert out[0] == f"ac.gain_db = 73.3256 dB  ({tag})"
    assert all(line.endswith(f"({tag})") for line in out if line)


@pytest.mark.parametrize("args", [
    ["--variant", "abc", "--corner", "tt", "ac"],
    ["--variant", "A", "--corner", "tt", "ac"],
    ["--variant", "abc", "--corner", "ss_warm", "ac"],
])
def test_unknown_variant_runs_nothing(tmp_path, monkeypatch, capsys, args):
    configs(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(sim, "subprocess", Refused())
    assert sim.main(args) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert captured.err.startswith("shrike.sim: unknown variant")
    assert not (tmp_path / "build").exists()


def test_unknown_variant_on_the_command_line():
    run = subprocess.run([sys.executable, "-m", "shrike.sim", "--variant", "abc", "--corner",
                          "tt", "ac"], cwd=ROOT, capture_output=True, text=True, check=False)
    assert run.returncode == 2
    assert run.stdout == ""
    assert len(run.stderr.splitlines()) == 1

import csv
import itertools
import tomllib

import pytest

from shrike import grid

ROWS = [
    {"name": "ugb", "figure": "loop.ugb_mhz", "min": 10, "unit": "MHz"},
    {"name": "pm", "figure": "loop.pm_deg", "min": 55, "unit": "deg"},
    {"name": "settling", "figure": "step.settle_ns", "max": 500, "unit": "ns"},
    {"name": "pm_top", "figure": "loop.pm_deg", "max": 180, "unit": "deg", "stretch": True},
    {"name": "low_end_loop_gain", "figure": "loop.loop_gain_at_0p15_db", "min": 40, "unit": "dB"},
]
POINT = "fs_low_1v62_hot"
OUTPUT = f"""loop {POINT}: m_tc=33.954, loop_gain_at_0p15_db=33.954, ugb_mhz=17.445, pm_deg=68.638
step {POINT}: m_ib=1.494e-05, settle_ns=83.683
row ugb, met on the schematic: 17.4451 MHz (at least 10) at {POINT}
row pm, met on the schematic: 68.6382 deg (at least 55) at {POINT}
row settling, met on the schematic: 83.6828 ns (at most 500) at {POINT}
row pm_top, met on the schematic: 68.6382 deg (at most 180) at {POINT}
row low_end_loop_gain, missed on the schematic: 33.9543 dB (at least 40) at {POINT}
Not a sign-off. Schematic of shrike_fb, shrike_bias; runs in build/signoff/grid/{POINT}/spec
"""


@pytest.fixture
def root(tmp_path):
    folder = tmp_path / grid.RUNS / POINT / "netlists"
    folder.mkdir(parents=True)
    (folder / "shrike_core.spice").write_text("* shrike_core, extracted by Magic\n")
    return tmp_path


def lines(text=OUTPUT):
    return text.splitlines(keepends=True)


def test_forty_points_each_once():
    points = grid.points()
    assert len(points) == 40
    keys = [(p["process"], p["res"], p["cap"], p["vdd"], p["temp"]) for p in points]
    expected = [(process, passive, passive, vdd, temp) for process, passive, vdd, temp in
                itertools.product(("tt", "ss", "ff", "sf", "fs"), ("low", "high"),
                                  (1.62, 1.98), (-40.0, 125.0))]
    assert sorted(keys) == sorted(expected)
    assert len({p["name"] for p in points}) == 40
    assert {"name": "fs_low_1v62_hot", "process": "fs", "res": "low", "cap": "low",
            "vdd": 1.62, "temp": 125.0} in points


def test_configuration_includes_the_project():
    data = tomllib.loads(grid.grid_toml("signoff/shrike.toml", grid.points()))
    assert data["include"] == "signoff/shrike.toml"
    assert [c["name"] for c in data["corner"]] == [p["name"] for p in grid.points()]
    corner = next(c for c in data["corner"] if c["name"] == "ss_high_1v98_cold")
    assert corner == {"name": "ss_high_1v98_cold", "process": "ss", "vdd": 1.98, "temp": -40.0,
                      "res": "high", "cap": "high"}


def test_bench_rows_keep_loop_and_step():
    rows = grid.bench_rows(ROWS + [{"name": "noise", "figure": "noise.vn_nv_rthz", "max": 30}])
    assert [r["name"] for r in rows] == [r["name"] for r in ROWS]
    assert grid.figures_of(rows) == ["loop.ugb_mhz", "loop.pm_deg", "step.settle_ns",
                                     "loop.loop_gain_at_0p15_db"]
    with pytest.raises(grid.GridError):
        grid.bench_rows([{"name": "x"}])


def test_miss_is_a_result(root):
    result = grid.read_point(lines(), 1, POINT, ROWS, root)
    assert result["problems"] == []
    assert result["core"] == "extracted"
    assert result["figures"]["loop.ugb_mhz"] == "17.445"
    assert result["figures"]["step.settle_ns"] == "83.683"
    assert result["missed"] == ["low_end_loop_gain"]
    assert grid.status_of(result) == "missed low_end_loop_gain"
    assert grid.miss_lines([result]) == [
        f"{POINT}: row low_end_loop_gain, missed: 33.9543 dB (at least 40) at {POINT}"]


def test_all_met(root):
    text = OUTPUT.replace("missed on the schematic: 33.9543", "met on the schematic: 43.9543")
    result = grid.read_point(lines(text), 0, POINT, ROWS, root)
    assert result["problems"] == [] and result["missed"] == []
    assert grid.status_of(result) == "met"


def test_exit_status_must_agree(root):
    assert grid.read_point(lines(), 0, POINT, ROWS, root)["problems"]
    text = OUTPUT.replace("missed on the schematic: 33.9543", "met on the schematic: 43.9543")
    assert grid.read_point(lines(text), 1, POINT, ROWS, root)["problems"]
    assert grid.read_point(lines(), 2, POINT, ROWS, root)["problems"]


@pytest.mark.parametrize("broken", [
    OUTPUT.replace("ugb_mhz=17.445, ", ""),
    OUTPUT.replace("ugb_mhz=17.445", "ugb_mhz=nan"),
    OUTPUT.replace("settle_ns=83.683", "settle_ns=fast"),
    OUTPUT.replace(f"step {POINT}: m_ib=1.494e-05, settle_ns=83.683",
                   f"step {POINT}: ngspice: Error: no such vector; see run.log"),
    OUTPUT.replace("row pm, met on the schematic", "row pm, perhaps"),
    "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("row pm,")),
    "\n".join(OUTPUT.splitlines()[:-1]),
    "",
])
def test_garbled_or_missing_output_fails(root, broken):
    result = grid.read_point(lines(broken), 1, POINT, ROWS, root)
    assert result["problems"]
    assert grid.status_of(result) == "run failed"


def test_schematic_core_fails(root):
    netlists = root / grid.RUNS / POINT / "netlists"
    (netlists / "shrike_core.spice").unlink()
    (netlists / "shrike_core.schematic.spice").write_text("* shrike_core\n")
    result = grid.read_point(lines(), 1, POINT, ROWS, root)
    assert any("schematic" in p for p in result["problems"])


def test_no_netlist_fails(tmp_path):
    result = grid.read_point(lines(), 1, POINT, ROWS, tmp_path)
    assert result["problems"]


def test_tables(root, tmp_path):
    points = [p for p in grid.points() if p["name"] in (POINT, "tt_low_1v62_cold")]
    result = grid.read_point(lines(), 1, POINT, ROWS, root)
    text = grid.markdown(points, [result], ROWS, "signoff sim ...")
    assert "| low_end_loop_gain | loop.loop_gain_at_0p15_db | at least 40 dB | 1 of 1 |" in text
    assert f"| {POINT} | fs | low | 1.62 | 125 | 17.445 | 68.638 | 83.683 | 33.954 " \
           "| extracted | missed low_end_loop_gain |" in text
    assert "| tt_low_1v62_cold | tt | low | 1.62 | -40 |  |  |  |  |  | not run |" in text
    assert f"- {POINT}: row low_end_loop_gain, missed:" in text

    path = tmp_path / "grid.csv"
    grid.write_csv(path, points, [result], ROWS)
    records = list(csv.DictReader(path.open()))
    assert [r["point"] for r in records] == [p["name"] for p in points]
    mine = next(r for r in records if r["point"] == POINT)
    assert mine["loop.pm_deg"] == "68.638" and mine["missed_rows"] == "low_end_loop_gain"


def test_missing_gds_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert grid.main([]) == 1
    assert "make gds" in capsys.readouterr().err

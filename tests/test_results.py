import json

import pytest

from shrike.results import BEGIN, END, core_view, main, read_table, read_values, spec_rows

CONFIG = '''
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 66
unit = "dB"
about = "open-loop gain"

[[spec]]
name = "vos"
figure = "offset.vos_mv"
max = 3
unit = "mV"

[[spec]]
name = "noise"
figure = "noise.vn"
max = 30
unit = "nV/rtHz"
stretch = true
about = "noise | input"

[[spec]]
name = "model"
figure = "model.err"
max = 15
unit = "%"
'''
TABLE = r"""| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain | at least 66 | 76 | dB | ss_hot | 76 | 78.4 | met on the schematic |
| vos | at most 3 | 2 | mV | ss_cold, sigma of 100 samples | 1.9 | 2 | met on the schematic |
| noise \| input | at most 30 | 33.5 | nV/rtHz | ff_hot | 26.8 | 33.5 | missed on the schematic (stretch) |
| model | at most 15 |  | % |  |  |  | not measured |
"""
CSV = """row,where,value,unit,netlist
gain,tt,78.4,dB,schematic
gain,ss_hot,76.0,dB,schematic
vos,"tt, sigma of 100 samples",1.9,mV,schematic
vos,"ss_cold, sigma of 100 samples",2.0,mV,schematic
noise,tt,26.8,nV/rtHz,schematic
noise,ff_hot,33.5,nV/rtHz,schematic
"""
REPORT = {"verdict": "OPEN", "checks": {"spec": {"status": "open", "items": [
    {"name": "gain", "status": "pass", "text": ""},
    {"name": "vos", "status": "pass", "text": ""},
    {"name": "model", "status": "fail", "text": "", "pending": "not built yet"},
]}}}


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A run folder as signoff leaves it, and a configuration, with tmp_path as the root."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "shrike.toml").write_text(CONFIG)
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    (folder / "spec" / "table.md").write_text(TABLE)
    (folder / "spec" / "values.csv").write_text(CSV)
    (folder / "report.json").write_text(json.dumps(REPORT))
    for cell in ("shrike_bias", "shrike_core"):
        (folder / "netlists" / f"{cell}.spice").write_text(
            f"* {cell}, extracted by Magic\n.subckt {cell} VDD VSS\n.ends\n")
    (folder / "netlists" / "shrike_fb.schematic.spice").write_text("* shrike_fb\n")
    return folder


def args(folder, *more):
    return ["--run", str(folder), "--config", "shrike.toml", *more]


def test_table_rows(run, capsys):
    assert main(args(run)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| row | limit | tt | worst (where) | status | reference | core | divider |"
    assert lines[2] == ("| gain | at least 66 dB | 78.4 | 76 (ss_hot) | met on the schematic "
                        "| extracted | extracted | schematic |")
    assert lines[3] == ("| vos | at most 3 mV | 1.9 | 2 (ss_cold, sigma of 100 samples) "
                        "| met on the schematic | extracted | extracted | schematic |")
    assert lines[4] == ("| noise | at most 30 nV/rtHz | 26.8 | 33.5 (ff_hot) "
                        "| missed on the schematic (stretch) | extracted | extracted | schematic |")
    assert lines[5] == "| model | at most 15 % |  |  | not measured, pending |  |  |  |"


def test_status_is_signoffs(run, capsys):
    # a miss is printed as signoff wrote it, though the worst figure lies inside the limit
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 76 | dB | ss_hot | 76 | 78.4 | met",
                                               "| 76 | dB | ss_hot | 76 | 78.4 | missed"))
    assert main(args(run)) == 0
    assert "| 76 (ss_hot) | missed on the schematic | extracted |" in capsys.readouterr().out


def test_core_view(tmp_path):
    drawn = tmp_path / "drawn" / "netlists"
    drawn.mkdir(parents=True)
    (drawn / "shrike_core.spice").write_text("* shrike_core, extracted by Magic\n")
    bare = tmp_path / "bare" / "netlists"
    bare.mkdir(parents=True)
    (bare / "shrike_core.schematic.spice").write_text("* shrike_core\n")
    assert core_view(drawn.parent) == "extracted"
    assert core_view(bare.parent) == "schematic"
    with pytest.raises(ValueError, match="no netlist"):
        core_view(tmp_path / "none")
    (drawn / "shrike_core.schematic.spice").write_text("* shrike_core\n")
    with pytest.raises(ValueError, match="both"):
        core_view(drawn.parent)


def test_unparsed_line_is_an_error(tmp_path):
    f = tmp_path / "values.csv"
    f.write_text(CSV + "gain,tt,not-a-number,dB,schematic\n")
    with pytest.raises(ValueError, match="unparsed"):
        read_values(f)
    t = tmp_path / "table.md"
    t.write_text(TABLE + "| gain | at least 66 | 76 |\n")
    with pytest.raises(ValueError, match="unparsed"):
        read_table(t)
    t.write_text(TABLE.replace("| Status |", "| Verdict |"))
    with pytest.raises(ValueError, match="header"):
        read_table(t)


@pytest.mark.parametrize("remove", ["spec/values.csv", "spec/table.md", "report.json",
                                    "netlists/shrike_core.spice", "netlists/shrike_bias.spice",
                                    "netlists/shrike_fb.schematic.spice"])
def test_missing_file_fails(run, capsys, remove):
    (run / remove).unlink()
    assert main(args(run)) == 1
    out = capsys.readouterr()
    assert out.out == "" and "shrike.results" in out.err


def test_report_without_spec_items_fails(run, capsys):
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    assert main(args(run)) == 1
    assert "no items of the spec check" in capsys.readouterr().err


def test_rows_must_match_the_configuration(run, capsys):
    config = run.parent / "shrike.toml"
    config.write_text(CONFIG + '\n[[spec]]\nname = "extra"\nfigure = "ac.x"\nmax = 1\n')
    assert main(args(run)) == 1
    assert "lacks the rows extra" in capsys.readouterr().err
    config.write_text(CONFIG.replace('about = "open-loop gain"', 'about = "gain"'))
    assert main(args(run)) == 1
    assert "'open-loop gain' names 0 rows" in capsys.readouterr().err


def test_spec_rows_include_first(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "a"\nfigure = "ac.a"\nmin = 1\n')
    (tmp_path / "own.toml").write_text(
        'include = "limits.toml"\n[[spec]]\nname = "b"\nfigure = "ac.b"\nmin = 1\n')
    assert [r["name"] for r in spec_rows("own.toml", tmp_path)] == ["a", "b"]


def test_readme_markers(run):
    readme = run.parent / "README.md"
    readme.write_text(f"# x\n{BEGIN}\nSTALE TABLE\n{END}\ntail\n")
    assert main(args(run, "--readme", str(readme))) == 0
    text = readme.read_text()
    assert "STALE TABLE" not in text and text.endswith(f"{END}\ntail\n")
    assert "| gain | at least 66 dB |" in text
    readme.write_text("# no markers\n")
    assert main(args(run, "--readme", str(readme))) == 1


def test_a_second_table_under_its_own_markers(run):
    from shrike.results import markers
    (run / "netlists" / "shrike_core_ab.schematic.spice").write_text("* shrike_core_ab\n")
    begin, end = markers("shrike_ab")
    assert begin != BEGIN and end != END and "shrike_ab" in begin
    readme = run.parent / "README.md"
    readme.write_text(f"# x\n{BEGIN}\nCLASS A\n{END}\n{begin}\nSTALE AB\n{end}\ntail\n")
    assert main(args(run, "--readme", str(readme), "--mark", "shrike_ab",
                     "--core", "shrike_core_ab")) == 0
    text = readme.read_text()
    assert "CLASS A" in text and "STALE AB" not in text
    ab = text.split(begin, 1)[1].split(end, 1)[0]
    assert "| gain | at least 66 dB |" in ab and "| schematic |" in ab
    with pytest.raises(ValueError):
        markers("two words")

"""The README's results table (shrike.results) from a small values file."""

import pytest

from shrike.results import BEGIN, END, core_view, main, read_values, table

SPECS = [
    {"name": "gain", "figure": "ac.gain_db", "min": 66, "unit": "dB"},
    {"name": "vos", "figure": "offset.vos_mv", "max": 3, "unit": "mV", "statistic": "sigma",
     "samples": 100},
    {"name": "noise", "figure": "noise.vn", "max": 30, "unit": "nV/rtHz", "stretch": True},
    {"name": "model", "figure": "model.err", "max": 15, "unit": "%"},
]
CSV = """row,where,value,unit,netlist
gain,tt,78.4,dB,schematic
gain,ss_hot,76.0,dB,schematic
vos,"tt, sigma of 100 samples",1.9,mV,schematic
vos,"ss_cold, sigma of 100 samples",2.0,mV,schematic
noise,tt,26.8,nV/rtHz,schematic
noise,ff_hot,33.5,nV/rtHz,schematic
"""


def test_table_rows(tmp_path):
    f = tmp_path / "values.csv"
    f.write_text(CSV)
    lines = table(read_values(f), SPECS, "extracted").splitlines()
    assert lines[2] == "| gain | >= 66 dB | 78.4 | 76 (ss_hot) | met | extracted |"
    assert lines[3] == ("| vos | <= 3 mV (sigma of 100 samples) | 1.9 | 2 (ss_cold) "
                        "| met | extracted |")
    assert lines[4] == ("| noise (stretch) | <= 30 nV/rtHz | 26.8 | 33.5 (ff_hot) "
                        "| missed | extracted |")
    assert lines[5] == "| model | <= 15 % | | | not measured | |"


def test_core_view(tmp_path):
    drawn = tmp_path / "drawn.toml"
    drawn.write_text('[[cell]]\nname = "shrike_core"\nlayout = "build/gds/shrike_core.gds"\n')
    bare = tmp_path / "bare.toml"
    bare.write_text('[[cell]]\nname = "shrike_core"\n')
    assert core_view(str(drawn)) == "extracted"
    assert core_view(str(bare)) == "schematic"
    with pytest.raises(OSError):
        core_view(str(tmp_path / "none.toml"))


def test_unparsed_line_is_an_error(tmp_path):
    f = tmp_path / "values.csv"
    f.write_text(CSV + "gain,tt,not-a-number,dB,schematic\n")
    with pytest.raises(ValueError, match="unparsed"):
        read_values(f)


def test_missing_values_file_fails(tmp_path, capsys):
    assert main(["--values", str(tmp_path / "none.csv")]) == 1
    assert "shrike.results" in capsys.readouterr().err


def test_readme_markers(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path.parent)
    f = tmp_path / "values.csv"
    f.write_text(CSV)
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n{BEGIN}\nSTALE TABLE\n{END}\ntail\n")
    monkeypatch.setattr("shrike.results.rows", lambda: SPECS)
    monkeypatch.setattr("shrike.results.core_view", lambda: "schematic")
    assert main(["--values", str(f), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "STALE TABLE" not in text and text.endswith(f"{END}\ntail\n")
    assert "| gain | >= 66 dB |" in text
    readme.write_text("# no markers\n")
    assert main(["--values", str(f), "--readme", str(readme)]) == 1

import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from shrike.corners import PROCESSES, limits_corners, main, resolve

LIMITS = ROOT / "signoff" / "shrike.limits.toml"


def test_limits_corner():
    c = resolve("ss_cold", limits=LIMITS)
    assert c == {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40.0,
                 "res": "high", "cap": "high", "params": {}}


def test_every_limits_corner_as_the_file_gives_it():
    with LIMITS.open("rb") as fh:
        rows = tomllib.load(fh)["corner"]
    assert len(rows) == len(limits_corners(LIMITS))
    for row in rows:
        c = resolve(row["name"], limits=LIMITS)
        assert (c["process"], c["vdd"], c["temp"]) == (row["process"], row["vdd"], row["temp"])
        assert (c["res"], c["cap"]) == (row.get("res", "nom"), row.get("cap", "nom"))


def test_limits_corner_with_overrides():
    c = resolve("ff_hot", vdd="1.8", temp="27", limits=LIMITS)
    assert (c["process"], c["vdd"], c["temp"], c["res"], c["cap"]) == \
        ("ff", 1.8, 27.0, "high", "high")


@pytest.mark.parametrize("process", PROCESSES)
def test_bare_process_is_typical(process):
    c = resolve(process, limits=LIMITS)
    assert (c["process"], c["vdd"], c["temp"], c["res"], c["cap"]) == \
        (process, 1.8, 27.0, "nom", "nom")


def test_bare_process_with_vdd_and_temp():
    c = resolve("ss", vdd="1.62", temp="-40", limits=LIMITS)
    assert (c["name"], c["process"], c["vdd"], c["temp"], c["res"], c["cap"]) == \
        ("ss", "ss", 1.62, -40.0, "nom", "nom")
    c = resolve("fs", vdd=1.98, limits=LIMITS)
    assert (c["vdd"], c["temp"]) == (1.98, 27.0)


def test_empty_vdd_and_temp_are_not_given():
    # make passes an unset VDD or TEMP as an empty word
    c = resolve("ff", vdd="", temp="", limits=LIMITS)
    assert (c["vdd"], c["temp"]) == (1.8, 27.0)


def test_tt_is_both_and_they_agree():
    assert "tt" in limits_corners(LIMITS)
    c = resolve("tt", limits=LIMITS)
    assert (c["process"], c["vdd"], c["temp"], c["res"], c["cap"]) == \
        ("tt", 1.8, 27.0, "nom", "nom")


def test_tt_that_disagrees_is_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    with pytest.raises(ValueError, match="both a corner"):
        resolve("tt", limits=limits)


def test_unknown_name_refused():
    with pytest.raises(ValueError, match="unknown corner 'ss_warm'") as err:
        resolve("ss_warm", limits=LIMITS)
    for name in list(limits_corners(LIMITS)) + list(PROCESSES):
        assert name in str(err.value)


@pytest.mark.parametrize("vdd", ["abc", "1.8V", "nan", "inf", "0", "-1.8"])
def test_bad_vdd_refused(vdd):
    with pytest.raises(ValueError, match="VDD"):
        resolve("tt", vdd=vdd, limits=LIMITS)


@pytest.mark.parametrize("temp", ["hot", "nan", "-300"])
def test_bad_temp_refused(temp):
    with pytest.raises(ValueError, match="TEMP"):
        resolve("tt", temp=temp, limits=LIMITS)


def test_command_line(capsys):
    assert main(["ss_hot", "--vdd", "1.7", "--limits", str(LIMITS)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["name = ss_hot", "process = ss", "vdd = 1.7", "temp = 125",
                   "res = low", "cap = low"]


@pytest.mark.parametrize("args,match", [
    (["xx"], "unknown corner 'xx'"),
    (["ss", "--vdd", "abc"], "VDD must be a number"),
])
def test_command_line_refuses_with_status_2(args, match):
    run = subprocess.run([sys.executable, "-m", "shrike.corners", *args], cwd=ROOT,
                         capture_output=True, text=True, check=False)
    assert run.returncode == 2
    assert run.stdout == ""
    assert match in run.stderr

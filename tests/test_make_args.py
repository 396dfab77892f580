import subprocess
from pathlib import Path

import pytest

from shrike import make_args

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("goal, values", [
    ("sim", {}),
    ("sim", {"VARIANT": "ab", "CORNER": "ss_hot"}),
    ("model", {"VARIANT": "a", "CORNER": "ff", "VDD": "1.62", "TEMP": "-40"}),
    ("model", {"VARIANT": "ab", "GAIN": "4", "VSTEP": "-0.1"}),
    ("baseline", {"VARIANT": "", "CORNER": "nokit"}),  # make baseline reads no CORNER
])
def test_good_variables(goal, values):
    make_args.check(goal, values)


@pytest.mark.parametrize("goal, values, match", [
    ("sim", {"VARIANT": "abc"}, "unknown variant"),
    ("sim", {"CORNER": "nokit"}, "unknown corner"),
    ("model", {"VARIANT": "A"}, "unknown variant"),
    ("model", {"CORNER": "ss_warm"}, "unknown corner"),
    ("model", {"VDD": "abc"}, "VDD"),
    ("model", {"GAIN": "x"}, "GAIN"),
    ("model", {"GAIN": "0.5"}, "below 1"),
    ("model", {"VSTEP": "0"}, "no step"),
    ("model", {"VSTEP": "nan"}, "VSTEP"),
    ("model", {"VSTEP": "1.9"}, "past the supply"),
    ("model", {"VDD": "1.62", "VSTEP": "1.6"}, "past the supply"),
    ("baseline", {"VARIANT": "b"}, "unknown variant"),
])
def test_bad_variables(goal, values, match):
    with pytest.raises(ValueError, match=match):
        make_args.check(goal, values)


@pytest.mark.parametrize("goal, variable", [
    ("sim", "VARIANT=abc"), ("sim", "CORNER=nokit"), ("sim", "TEMP=hot"),
    ("model", "VARIANT=abc"), ("model", "CORNER=nokit"), ("model", "GAIN=0"),
    ("model", "GAIN=two"), ("model", "VSTEP=1.9"), ("model", "VSTEP="),
    ("baseline", "VARIANT=abc"),
])
def test_make_stops_with_one_line_before_anything_runs(tmp_path, goal, variable):
    # make reads the Makefile of the checkout, but runs in a copy holding only it and the
    # module, so that a recipe that ran would fail on what is missing, and build/ would appear
    for name in ("Makefile", "shrike/__init__.py", "shrike/make_args.py", "shrike/corners.py",
                 "shrike/variants.py", "signoff/shrike.limits.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text((ROOT / name).read_text())
    run = subprocess.run(["make", goal, variable], cwd=tmp_path, capture_output=True, text=True,
                         env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(tmp_path)})
    assert run.returncode == 2
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1 and f"make {goal}: " in lines[0], run.stderr
    assert not (tmp_path / "build").exists()


def test_make_goes_on_with_good_variables(tmp_path):
    run = subprocess.run(["make", "-n", "model", "VARIANT=ab", "CORNER=ss_cold", "GAIN=3"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "shrike.model predict --variant 'ab' --gain 3" in run.stdout

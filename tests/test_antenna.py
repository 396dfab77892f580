import pytest

from shrike.antenna import AntennaError, violations

CLEAN = """Extracting shrike_core into shrike_core.ext:
Reading extract file.
Building flattened netlist.
Running antenna checks.
antennacheck finished.
"""

ONE = """Building flattened netlist.
Running antenna checks.
Cell: probe
Antenna violation detected at plane metal1
Effective antenna ratio 5718.06 > limit 400
Gate rect (58 800) to (88 884)
Antenna rect (44 962) to (100044 974)
antennacheck finished.
"""

TWO = ONE.replace("antennacheck finished.\n", """Antenna violation detected at plane metal2
Effective antenna ratio 812.5 > limit 400
Gate rect (10 10) to (20 20)
Antenna rect (0 0) to (900 30)
antennacheck finished.
""")


def test_a_clean_log_has_no_violation():
    assert violations(CLEAN) == []


def test_each_violation_is_counted_with_its_ratio():
    assert violations(ONE) == ["Antenna violation detected at plane metal1: "
                               "Effective antenna ratio 5718.06 > limit 400"]
    found = violations(TWO)
    assert len(found) == 2
    assert found[1].endswith("Effective antenna ratio 812.5 > limit 400")


@pytest.mark.parametrize("log", [
    "",
    CLEAN.replace("antennacheck finished.\n", ""),
    CLEAN.replace("Running antenna checks.\n", ""),
    ONE.replace("Effective antenna ratio 5718.06 > limit 400\n", ""),
    ONE.replace("detected at plane metal1", "detected on metal1"),
])
def test_a_cut_or_garbled_log_fails(log):
    with pytest.raises(AntennaError):
        violations(log)

"""doc/cl_load.py: its reading of signoff sim's lines and of the extraction, its interpolation,
and its refusal of a missing figure."""
import math

import pytest

from doc import cl_load

LOADS_PF = [0.5, 1, 2, 3, 5, 7, 10, 15, 20]
ZERO = {"rzgm": 3.35, "gm_ms": 2.23, "cc_pf": 2.33, "cx_devices_pf": 1.05,
        "co_devices_pf": 0.28}
WIRES = {"x": 0.1, "out": 0.17, "y_out": 0.07}


def test_picofarads():
    assert cl_load.picofarads("0.5p") == 0.5
    assert cl_load.picofarads("20p") == 20.0
    for text in ("2", "2pF", "2n", "p"):
        with pytest.raises(cl_load.LoadError):
            cl_load.picofarads(text)


def test_read_lines_with_and_without_a_load():
    lines = [
        "loop_cl_a tt cl=0.5p: ugb_mhz=15.2, pm_deg=82.65, p2_mhz=445.0",
        "zero_a tt: rzgm=3.35, gm_ms=2.23",
        "row cl_pm45, missed: ignored",
        "Not a sign-off.",
    ]
    out = cl_load.read_lines(lines, {("loop_cl_a", "tt", "0.5p"): ("ugb_mhz", "pm_deg"),
                                     ("zero_a", "tt", None): ("rzgm",)})
    assert out[("loop_cl_a", "tt", "0.5p")]["pm_deg"] == 82.65
    assert out[("zero_a", "tt", None)] == {"rzgm": 3.35, "gm_ms": 2.23}


def test_read_lines_refuses_a_message_a_missing_run_and_a_missing_figure():
    wanted = {("loop_cl_a", "tt", "20p"): ("pm_deg",)}
    with pytest.raises(cl_load.LoadError, match="printed no figures"):
        cl_load.read_lines(["loop_cl_a tt cl=20p: the post of bench loop_cl_a exited with 1"],
                           wanted)
    with pytest.raises(cl_load.LoadError, match="no figures for loop_cl_a tt 20p"):
        cl_load.read_lines(["loop_cl_a tt cl=15p: pm_deg=49.0"], wanted)
    with pytest.raises(cl_load.LoadError, match="printed no pm_deg"):
        cl_load.read_lines(["loop_cl_a tt cl=20p: ugb_mhz=11.0"], wanted)
    with pytest.raises(cl_load.LoadError, match="pm_deg is nan"):
        cl_load.read_lines(["loop_cl_a tt cl=20p: pm_deg=nan"], wanted)


def test_wiring_sums_x_and_out_apart_from_the_compensation_branch(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* core, extracted by Magic\n.subckt core VDD VSS OUT\n"
                       "X0 OUT x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n"
                       "Cw0 x VSS 2e-14\nCw1 VDD x 1e-14\nCw2 x OUT 5e-15\nCw3 x x2_y 4e-15\n"
                       "Cw4 OUT VDD 6e-14\nCw5 x2_y OUT 7e-14\nCw6 x2_y VSS 3e-15\n.ends core\n")
    out = cl_load.wiring(netlist)
    assert out["x"] == pytest.approx(0.03)
    assert out["out"] == pytest.approx(0.06)
    assert out["y_out"] == pytest.approx(0.07)


def test_wiring_refuses_a_missing_net_or_an_unparsed_capacitor(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("Cw0 x VSS 2e-14\nCw1 OUT VSS 1e-14\n")
    with pytest.raises(cl_load.LoadError, match="no capacitance on net x2_y"):
        cl_load.wiring(netlist)
    netlist.write_text("Cw0 x VSS 2e-14 m=2\n")
    with pytest.raises(cl_load.LoadError, match="unparsed capacitor"):
        cl_load.wiring(netlist)
    with pytest.raises(cl_load.LoadError, match="no extracted netlist"):
        cl_load.wiring(tmp_path / "none.spice")


def test_largest_load_interpolates_in_log_cl():
    pm = [80, 78, 75, 72, 68, 62, 56, 49, 44]
    # 45 deg lies 4/5 of the way from 15 to 20 pF in PM, so at 15 (20/15)^0.8 pF
    assert cl_load.largest_load(LOADS_PF, pm, 45) == pytest.approx(15 * (20 / 15) ** 0.8)
    assert cl_load.largest_load(LOADS_PF, pm, 62) == pytest.approx(7.0)
    assert cl_load.largest_load(LOADS_PF, pm, 40) is None
    with pytest.raises(cl_load.LoadError, match="lightest load"):
        cl_load.largest_load(LOADS_PF, pm, 85)


def test_at_load_refuses_a_load_outside_the_measured_ones():
    values = list(range(len(LOADS_PF)))
    assert cl_load.at_load(LOADS_PF, values, 2.0) == pytest.approx(2.0)
    assert cl_load.at_load(LOADS_PF, values, math.sqrt(2.0)) == pytest.approx(1.5)
    with pytest.raises(cl_load.LoadError):
        cl_load.at_load(LOADS_PF, values, 25.0)


def test_zero_ratio_is_design_review_r8s_expression_and_the_band_solves_it():
    cc, cx = 2.33 + 0.07, 1.05 + 0.1
    c2 = 2.0 + 0.28 + 0.17
    expected = (cc * (c2 + cx) + cx * c2) / ((3.35 - 1) * cc ** 2)
    assert cl_load.zero_ratio(2.0, ZERO, WIRES) == pytest.approx(expected)
    low, high = cl_load.zero_window(ZERO, WIRES)
    assert cl_load.zero_ratio(low, ZERO, WIRES) == pytest.approx(0.8)
    assert cl_load.zero_ratio(high, ZERO, WIRES) == pytest.approx(1.2)
    with pytest.raises(cl_load.LoadError, match="not above 1"):
        cl_load.zero_ratio(2.0, dict(ZERO, rzgm=0.9), WIRES)


def test_main_refuses_a_failed_run_and_writes_nothing(monkeypatch, tmp_path):
    monkeypatch.setattr(cl_load, "DOC", tmp_path)
    monkeypatch.setattr(cl_load, "commit", lambda error: "abc1234")
    lines = [f"loop_cl_{v} {c} cl={cl}: ugb_mhz=15, pm_deg=70, p2_mhz=20"
             for v in cl_load.MACROS for c in cl_load.CORNERS for cl in cl_load.LOADS]
    lines[3] = "loop_cl_a tt cl=3p: ngspice: Error: no such vector tloop"
    monkeypatch.setattr(cl_load, "signoff_sim", lambda *args: "\n".join(lines))
    assert cl_load.main([]) == 1
    assert list(tmp_path.iterdir()) == []


def test_table_names_the_commit_and_a_margin_that_never_falls():
    loop = {}
    for v in cl_load.MACROS:
        for c in cl_load.CORNERS:
            lift = 10 if c == "tt" else 0
            for cl, pm in zip(cl_load.LOADS, [80, 78, 75, 72, 68, 62, 56, 49, 44]):
                loop[(f"loop_cl_{v}", c, cl)] = {"ugb_mhz": 15.0, "pm_deg": pm + lift,
                                                 "p2_mhz": 12.0}
    zero = {(f"zero_{v}", c, None): ZERO for v in cl_load.MACROS for c in cl_load.CORNERS}
    wires = {v: WIRES for v in cl_load.MACROS}
    text = cl_load.table(loop, zero, wires, "abc1234")
    assert text.startswith(".. generated by doc/cl_load.py (make cl-load) on commit abc1234")
    rows = [line for line in text.splitlines() if line.startswith("shrike_amp ")]
    assert rows[0].split()[1:3] == ["tt", "beyond"]
    assert rows[1].split()[1] == "ss_cold" and "beyond" not in rows[1]

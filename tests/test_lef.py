import klayout.db as db
import pytest

import shrike.lef
from shrike.lef import MACRO_PINS, LefError, abstract, write

PINS = {"A": ("INPUT", "SIGNAL"), "VSS": ("INOUT", "GROUND")}


def cell(offset=0, labels=(("A", 500, 500), ("VSS", 4500, 500))):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    met1 = layout.layer(68, 20)
    text = layout.layer(68, 5)
    top.shapes(met1).insert(db.Box(offset, offset, 1000 + offset, 1000 + offset))
    top.shapes(met1).insert(db.Box(4000, 0, 5000, 3000))
    top.shapes(layout.layer(67, 20)).insert(db.Box(2000, 2000, 2500, 2500))
    for name, x, y in labels:
        top.shapes(text).insert(db.Text(name, x, y))
    return layout


def test_pins_take_their_own_metal_and_the_rest_is_obstruction():
    lef = abstract(cell(), "probe", PINS)
    assert "SIZE 5.000 BY 3.000 ;" in lef
    pin_a = lef[lef.index("PIN A"):lef.index("END A")]
    assert "LAYER met1 ;" in pin_a and "RECT 0.000 0.000 1.000 1.000 ;" in pin_a
    pin_vss = lef[lef.index("PIN VSS"):lef.index("END VSS")]
    assert "RECT 4.000 0.000 5.000 3.000 ;" in pin_vss and "USE GROUND" in pin_vss
    obs = lef[lef.index("  OBS"):]
    assert "LAYER li1 ;" in obs and "RECT 2.000 2.000 2.500 2.500 ;" in obs
    assert "met1" not in obs


def test_pins_in_either_order_keep_their_shapes():
    swapped = abstract(cell(labels=(("VSS", 4500, 500), ("A", 500, 500))), "probe", PINS)
    assert swapped == abstract(cell(), "probe", PINS)


@pytest.mark.parametrize("layout, name", [
    (cell(labels=(("A", 500, 500),)), "probe"),
    (cell(labels=(("A", 500, 500), ("VSS", 4500, 500), ("B", 4500, 2500))), "probe"),
    (cell(labels=(("A", 2500, 500), ("VSS", 4500, 500))), "probe"),
    (cell(offset=-100), "probe"),
    (cell(), "other"),
])
def test_a_missing_pin_or_a_bad_cell_fails(layout, name):
    with pytest.raises(LefError):
        abstract(layout, name, PINS)


def macro(name, pins=MACRO_PINS):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    met3 = layout.layer(70, 20)
    text = layout.layer(70, 5)
    for k, pin in enumerate(pins):
        top.shapes(met3).insert(db.Box(1000 * k, 0, 1000 * k + 600, 4000))
        top.shapes(text).insert(db.Text(pin, 1000 * k + 300, 2000))
    return layout


@pytest.mark.parametrize("name", ["shrike_amp", "shrike_amp_ab"])
def test_each_macro_gets_its_pins_on_met3(tmp_path, name):
    assert shrike.lef.PINS[name] == MACRO_PINS
    gds, lef = tmp_path / f"{name}.gds", tmp_path / f"{name}.lef"
    macro(name).write(str(gds))
    write(gds, lef)
    text = lef.read_text()
    assert f"MACRO {name}\n" in text and text.endswith("END LIBRARY\n")
    for pin, (direction, use) in MACRO_PINS.items():
        start = text.index(f"  PIN {pin}\n")
        block = text[start:text.index(f"  END {pin}\n", start)]
        assert f"DIRECTION {direction} ;" in block and f"USE {use} ;" in block
        assert "LAYER met3 ;" in block


def test_a_macro_without_its_output_pin_fails(tmp_path):
    gds = tmp_path / "shrike_amp_ab.gds"
    macro("shrike_amp_ab", [pin for pin in MACRO_PINS if pin != "OUT"]).write(str(gds))
    with pytest.raises(LefError, match="no label for OUT"):
        write(gds, tmp_path / "shrike_amp_ab.lef")


def test_a_cell_without_a_pin_table_is_refused(tmp_path):
    gds = tmp_path / "shrike_core_ab.gds"
    macro("shrike_core_ab").write(str(gds))
    with pytest.raises(LefError, match="no pin table"):
        write(gds, tmp_path / "shrike_core_ab.lef")

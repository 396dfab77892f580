from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

# sky130 metal stack as drawn by layout/draw.py: (drawing, label) datatypes
METALS = {
    "li1": ((67, 20), (67, 5)),
    "met1": ((68, 20), (68, 5)),
    "met2": ((69, 20), (69, 5)),
    "met3": ((70, 20), (70, 5)),
    "met4": ((71, 20), (71, 5)),
}

# direction and use of each pin, by cell; both macros have the same pins
MACRO_PINS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "EN": ("INPUT", "SIGNAL"),
              "INP": ("INPUT", "ANALOG"), "INN": ("INPUT", "ANALOG"), "OUT": ("OUTPUT", "ANALOG")}
PINS = {
    "shrike_amp": MACRO_PINS,
    "shrike_amp_ab": MACRO_PINS,
    "shrike_fb": {"OUT": ("INPUT", "ANALOG"), "FB": ("OUTPUT", "ANALOG"),
                  "VSS": ("INOUT", "GROUND")},
}


class LefError(Exception):
    """The layout cannot be abstracted: no top cell, a pin without metal, a missing pin."""


def _um(value: int, dbu: float) -> str:
    return f"{value * dbu:.3f}"


def _rects(region: db.Region) -> list[db.Box]:
    out = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            if db.Polygon(box).area() != piece.area():
                raise LefError(f"a shape that is not Manhattan near {box}")
            out.append(box)
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def abstract(layout: db.Layout, cell_name: str, pins: dict[str, tuple[str, str]]) -> str:
    """The LEF macro of one cell: its bounding box (which must start at the origin), each
    labelled pin as the metal under its label in the top cell, and all other metal as OBS."""
    top = layout.cell(cell_name)
    if top is None:
        raise LefError(f"no cell {cell_name}")
    box = top.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell_name} starts at ({box.left}, {box.bottom}), not at the origin")
    dbu = layout.dbu

    metal: dict[str, db.Region] = {}
    for name, (drawing, _) in METALS.items():
        index = layout.find_layer(*drawing)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
        metal[name] = region.merged()

    found: dict[str, list[tuple[str, db.Region]]] = {}
    for name, (_, label) in METALS.items():
        index = layout.find_layer(*label)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text.string
            spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1,
                                    shape.text.x + 1, shape.text.y + 1))
            under = metal[name].interacting(spot)
            if under.is_empty():
                raise LefError(f"pin {text} has no {name} under its label")
            found.setdefault(text, []).append((name, under))
    missing = [pin for pin in pins if pin not in found]
    if missing:
        raise LefError(f"{cell_name} has no label for {', '.join(missing)}")
    extra = [pin for pin in found if pin not in pins]
    if extra:
        raise LefError(f"{cell_name} labels {', '.join(extra)}, which are not its pins")

    lines = [f"MACRO {cell_name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell_name} 0 0 ;",
             f"  SIZE {_um(box.width(), dbu)} BY {_um(box.height(), dbu)} ;"]
    taken = {name: db.Region() for name in METALS}
    for pin, (direction, use) in pins.items():
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, region in found[pin]:
            lines.append(f"      LAYER {layer} ;")
            for rect in _rects(region):
                lines.append(f"        RECT {_um(rect.left, dbu)} {_um(rect.bottom, dbu)} "
                             f"{_um(rect.right, dbu)} {_um(rect.top, dbu)} ;")
            taken[layer] += region
        lines += ["    END", f"  END {pin}"]
    lines.append("  OBS")
    for layer, region in metal.items():
        rest = region - taken[layer]
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {layer} ;")
        for rect in _rects(rest):
            lines.append(f"      RECT {_um(rect.left, dbu)} {_um(rect.bottom, dbu)} "
                         f"{_um(rect.right, dbu)} {_um(rect.top, dbu)} ;")
    lines += ["  END", f"END {cell_name}"]
    return "\n".join(lines) + "\n"


def write(gds: Path, lef: Path) -> None:
    cell = gds.stem
    if cell not in PINS:
        raise LefError(f"no pin table for {cell}")
    layout = db.Layout()
    layout.read(str(gds))
    head = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    text = "\n".join(head) + abstract(layout, cell, PINS[cell]) + "\nEND LIBRARY\n"
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text(text)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="LEF abstract of a drawn cell")
    ap.add_argument("gds", type=Path)
    ap.add_argument("lef", type=Path)
    args = ap.parse_args(argv)
    try:
        write(args.gds, args.lef)
    except (LefError, OSError, RuntimeError) as exc:
        print(f"lef: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

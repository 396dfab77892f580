#!/usr/bin/env python3
import os
import sys

import klayout.db as db

import draw
from draw import LABELS, LAYERS, SPINE

LEAVES = ("shrike_core", "shrike_bias")
JOINED = ["VSS", "VDD", "EN", "ENB", "IB"]
PINS = ["VDD", "VSS", "EN", "INP", "INN", "OUT"]

# channel between the reference (below) and the core, one met4 level a joined net
CHANNEL = 2000
LEVEL = 1500
PAD = 1000


def spines(layout, cell):
    # each port's met3 under its label in the leaf's top cell
    met3 = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["met3"]))).merged()
    found = {}
    for shape in cell.shapes(layout.find_layer(*LABELS["met3"])).each():
        if shape.is_text():
            spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            under = met3.interacting(spot)
            if under.is_empty():
                sys.exit(f"{cell.name}: label {shape.text.string} lies on no met3")
            found[shape.text.string] = under.bbox()
    return found


def climb(rect, blocked, spine, level):
    # a met3 riser from the top of a spine of the reference to the channel level, straight up
    # where the column is clear of the reference's met3, or else from the nearest clear column,
    # reached by a met4 hop at the spine's top
    own = blocked["met3"].interacting(db.Region(spine))
    others = blocked["met3"] - own
    hop_y = spine.top - min(300, spine.height() // 2)
    for offset in sorted([0] + [k for k in range(-3000, 3001, 100) if abs(k) >= 500], key=abs):
        x = spine.center().x + offset
        column = db.Region(db.Box(x - SPINE // 2, hop_y - 300, x + SPINE // 2, level + 300))
        if not others.sized(300).interacting(column).is_empty():
            continue
        hop = db.Region(db.Box(min(x, spine.center().x) - 300, hop_y - 300,
                               max(x, spine.center().x) + 300, hop_y + 300))
        if offset and not blocked["met4"].sized(300).interacting(hop).is_empty():
            continue
        if offset:
            for at in (spine.center().x, x):
                rect("via3", at - 100, hop_y - 100, at + 100, hop_y + 100)
            rect("met4", hop.bbox().left, hop.bbox().bottom, hop.bbox().right, hop.bbox().top)
        rect("met3", x - SPINE // 2, hop_y - 300, x + SPINE // 2, level + 300)
        blocked["met3"] += column
        return x
    sys.exit(f"no clear column for a riser from {spine}")


def build(path):
    folder = os.path.dirname(os.path.abspath(path))
    layout = db.Layout()
    layout.dbu = 0.001
    for leaf in LEAVES:
        layout.read(os.path.join(folder, f"{leaf}.gds"))
    top = layout.create_cell("shrike_amp")
    core, bias = (layout.cell(name) for name in LEAVES)

    def layer(name):
        return layout.layer(*LAYERS[name])

    def rect(name, x0, y0, x1, y1):
        top.shapes(layer(name)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    # the reference under the core's switch row, well away from the input pair, the channel
    # between them carrying the joined nets
    core_ports, bias_ports = spines(layout, core), spines(layout, bias)
    missing = [net for net in JOINED if net not in core_ports or net not in bias_ports]
    if missing:
        sys.exit(f"no port label for {', '.join(missing)}")
    levels = {net: k * LEVEL for k, net in enumerate(JOINED)}
    channel = CHANNEL + len(JOINED) * LEVEL
    bias_y = core.bbox().bottom - channel - bias.bbox().top
    bias_x = core.bbox().left - bias.bbox().left
    top.insert(db.CellInstArray(core.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(bias.cell_index(), db.Trans(bias_x, bias_y)))

    # each joined net: both spines run on in met3 to its level, which met4 crosses
    base = core.bbox().bottom - channel + CHANNEL // 2
    shift = db.Trans(bias_x, bias_y)
    blocked = {name: db.Region(bias.begin_shapes_rec(layer(name))).transformed(shift).merged()
               for name in ("met3", "met4")}
    for net in JOINED:
        upper = core_ports[net]
        lower = bias_ports[net].transformed(shift)
        y = base + levels[net]
        x = upper.center().x
        rect("met3", x - SPINE // 2, y - 300, x + SPINE // 2, upper.bottom + 10)
        rect("via3", x - 100, y - 100, x + 100, y + 100)
        riser = climb(rect, blocked, lower, y)
        rect("via3", riser - 100, y - 100, riser + 100, y + 100)
        ends = sorted((x, riser))
        rect("met4", ends[0] - 300, y - 300, ends[1] + 300, y + 300)

    # pins on met3 pads over the core's spines
    for net in PINS:
        spine = core_ports[net]
        x, y = spine.center().x, spine.center().y
        rect("met3", x - SPINE // 2, y - PAD, x + SPINE // 2, y + PAD)
        top.shapes(layout.layer(*LABELS["met3"])).insert(db.Text(net, x, y))

    box = top.bbox()
    top.transform(db.Trans(-box.left, -box.bottom))
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            sys.exit(f"a stray top cell {cell.name}")
    return draw.write(layout, path)


def main():
    draw.main(build, "assemble shrike_amp from its drawn leaves", "layout/shrike_amp.py")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import sys

import klayout.db as db

import draw
from draw import (BAR, BAR_GAP, LAYERS, TAP, Canvas, Device, Row, capacitor, nm, nulling_block, plate_tab,
                  spine, tap_strip, top_plate_to_drain)

# device table, as in cells/shrike_pair_ab.spice, shrike_stage2_ab.spice and shrike_replica_ab.spice
# W and L in um; W is the total over the fingers
DEVICES = [
    # name    model            W      L      fingers  drain   gate    source  body
    # first stage
    ("MPB",   "pfet_01v8",     40,    2,     4,       "PB",   "PB",   "VDD",  "VDD"),
    ("M5",    "pfet_01v8",     160,   2,     16,      "TAIL", "PB",   "VDD",  "VDD"),
    ("M1",    "pfet_01v8_lvt", 66,    1.65,  16,      "D1",   "INN",  "TAIL", "VDD"),
    ("M2",    "pfet_01v8_lvt", 66,    1.65,  16,      "X",    "INP",  "TAIL", "VDD"),
    ("M3",    "nfet_01v8_lvt", 46.4,  2.5,   16,      "D1",   "D1",   "VSS",  "VSS"),
    ("M4",    "nfet_01v8_lvt", 46.4,  2.5,   16,      "X",    "D1",   "VSS",  "VSS"),
    ("MEN",   "nfet_01v8",     2,     0.15,  1,       "PB",   "EN",   "IB",   "VSS"),
    ("MPBU",  "pfet_01v8",     1,     0.15,  1,       "PB",   "EN",   "VDD",  "VDD"),
    ("MD1D",  "nfet_01v8",     1,     0.15,  1,       "D1",   "ENB",  "VSS",  "VSS"),
    ("MXD",   "nfet_01v8",     1,     0.15,  1,       "X",    "ENB",  "VSS",  "VSS"),
    # output stage and its class-AB control
    ("M6",    "nfet_01v8_lvt", 210,   0.8,   42,      "OUT",  "X",    "VSS",  "VSS"),
    ("M7",    "pfet_01v8_lvt", 432,   1.5,   48,      "OUT",  "P",    "VS7",  "VDD"),
    ("M7S",   "pfet_01v8",     200,   0.3,   20,      "VS7",  "ENB",  "VDD",  "VDD"),
    ("MABN",  "nfet_01v8_lvt", 4,     1,     1,       "P",    "VBN",  "X",    "VSS"),
    ("MABP",  "pfet_01v8_lvt", 216,   0.75,  24,      "X",    "VBP",  "P",    "P"),
    ("M10",   "pfet_01v8",     40,    2,     4,       "P",    "PB",   "VDD",  "VDD"),
    ("M11",   "nfet_01v8",     40,    8,     4,       "X",    "NB",   "VSS",  "VSS"),
    ("MPN",   "pfet_01v8",     10,    2,     1,       "NB",   "PB",   "VDD",  "VDD"),
    ("MNB",   "nfet_01v8",     10,    8,     1,       "NB",   "NB",   "VSS",  "VSS"),
    ("MPV",   "pfet_01v8",     10,    2,     1,       "VBN",  "PB",   "VDD",  "VDD"),
    ("MBN2",  "nfet_01v8_lvt", 2,     1,     1,       "VBN",  "VBN",  "VBM",  "VSS"),
    ("MBN1",  "nfet_01v8_lvt", 2.85,  0.8,   1,       "VBM",  "VBM",  "VSS",  "VSS"),
    ("MBP1",  "pfet_01v8_lvt", 7,     1.5,   1,       "VBQ",  "VBQ",  "VDD",  "VDD"),
    ("MBP2",  "pfet_01v8_lvt", 54,    0.75,  6,       "VBP",  "VBP",  "VBQ",  "VBQ"),
    ("MNV",   "nfet_01v8",     5,     8,     1,       "VBP",  "NB",   "VSS",  "VSS"),
    ("MZ",    "nfet_01v8_lvt", 85,    0.8,   17,      "Y",    "VZ",   "X",    "X"),
    ("MPPD",  "nfet_01v8",     1,     0.15,  1,       "P",    "ENB",  "VSS",  "VSS"),
    ("MPVU",  "pfet_01v8",     1,     0.15,  1,       "VBP",  "EN",   "VDD",  "VDD"),
    ("MNVD",  "nfet_01v8",     1,     0.15,  1,       "VBN",  "ENB",  "VSS",  "VSS"),
    ("MNBD",  "nfet_01v8",     1,     0.15,  1,       "NB",   "ENB",  "VSS",  "VSS"),
    ("MOD",   "nfet_01v8",     1,     0.15,  1,       "OUT",  "ENB",  "VSS",  "VSS"),
    # nulling replica
    ("MCS",   "nfet_01v8_lvt", 5,     0.8,   1,       "A",    "VZ",   "C",    "VSS"),
    ("M6C",   "nfet_01v8_lvt", 5,     0.8,   1,       "C",    "X",    "VSS",  "VSS"),
    ("MPA",   "pfet_01v8_lvt", 10,    2,     1,       "A",    "A",    "VDD",  "VDD"),
    ("MPZ",   "pfet_01v8_lvt", 10,    2,     1,       "VZ",   "A",    "VDD",  "VDD"),
    ("MZR",   "nfet_01v8_lvt", 5,     0.8,   1,       "VZ",   "VZ",   "R",    "R"),
    ("M6R",   "nfet_01v8_lvt", 5,     0.8,   1,       "R",    "R",    "VSS",  "VSS"),
    ("MZD",   "nfet_01v8",     1,     0.15,  1,       "VZ",   "ENB",  "VSS",  "VSS"),
    # dummies: every terminal on one rail, so lvs drops them
    ("MDUM",  "pfet_01v8_lvt", 16.5,  1.65,  4,       "VDD",  "VDD",  "VDD",  "VDD"),
    ("M3DUM", "nfet_01v8_lvt", 11.6,  2.5,   4,       "VSS",  "VSS",  "VSS",  "VSS"),
    ("M6DUM", "nfet_01v8_lvt", 10,    0.8,   2,       "VSS",  "VSS",  "VSS",  "VSS"),
    ("M7DUM", "pfet_01v8_lvt", 36,    1.5,   4,       "VDD",  "VDD",  "VDD",  "VDD"),
]

# Cc and the pole capacitor at P: cap_mim_m3_1, top plate (capm, met4) first
CC = ("XCC", "cap_mim_m3_1", 33, 33, "Y", "OUT")
CP = ("XCP", "cap_mim_m3_1", 38.7, 38.7, "P", "VDD")

# fingers on one diffusion, left to right, neighbours sharing a source or drain strip
# switches and the bias stacks' nmos, the control MABn beside its stack copy MBN2
SWITCH_ROW = [[("MBN1", 1)], [("MBN2", 1)], [("MABN", 1)], [("MNV", 1)], [("MEN", 1)], [("MD1D", 1), ("MXD", 1)],
              [("MOD", 1), ("MZD", 1)], [("MPPD", 1), ("MNVD", 1)], [("MNBD", 1)]]
# M6 in one row of equal fingers, its replica copies at the ends
STAGE_ROW = [[("M6R", 1)], [("M6DUM", 1)], [("M6", 42), ("M6C", 1), ("MCS", 1)], [("M6DUM", 1)]]
MIRROR_ROWS = [
    [[("M3DUM", 1)], [("M3", 2), ("M4", 4), ("M3", 4), ("M4", 4), ("M3", 2)], [("M3DUM", 1)]],
    [[("M3DUM", 1)], [("M4", 2), ("M3", 4), ("M4", 4), ("M3", 4), ("M4", 2)], [("M3DUM", 1)]],
]
SINK_ROW = [[("M11", 4)], [("MNB", 1)]]
PAIR_ROWS = [
    [[("MDUM", 1)], [("M1", 4), ("M2", 8), ("M1", 4)], [("MDUM", 1)]],
    [[("MDUM", 1)], [("M2", 4), ("M1", 8), ("M2", 4)], [("MDUM", 1)]],
]
SOURCE_ROWS = [
    [[("MPN", 1)], [("M5", 4), ("MPB", 2), ("M10", 2), ("M5", 4)], [("MPA", 1), ("MPZ", 1)]],
    [[("MPV", 1)], [("M5", 4), ("M10", 2), ("MPB", 2), ("M5", 4)]],
]
OUTPUT_ROWS = [
    [[("M7DUM", 1)], [("M7", 24)], [("M7DUM", 1)], [("M7S", 10)]],
    [[("M7DUM", 1)], [("M7", 24)], [("M7DUM", 1)], [("M7S", 10)]],
]
# the VBP stack's top device and the standard-Vt pull-ups
TOP_ROW = [[("MBP1", 1)], [("MPBU", 1), ("MPVU", 1)]]
# the control MABp beside its stack copy MBP2, each in the n-well on its source
CONTROL_ROW = [[("MBP2", 6)], [("MABP", 24)]]
NULLING_ROW = [[("MZ", 17)]]
REPLICA_ROW = [[("MZR", 1)]]

# 0.4 um of well past each pdiff and 1.3 um between the wells
WELL_SPLIT = 2100
WELL_MARGIN = 400
LVT_GAP = 800
LANE = 1100


def build(path):
    devices = {row[0]: Device(*row) for row in DEVICES}
    isolated = {name for islands in (NULLING_ROW, REPLICA_ROW) for island in islands for name, _ in island}
    own_well = {"MABP", "MBP2"}
    for device in devices.values():
        if device.name not in isolated | own_well and device.body != ("VDD" if device.pmos else "VSS"):
            sys.exit(f"{device.name}: a body on {device.body} needs a well of its own")
    canvas = Canvas("shrike_core_ab")

    # spines over the left of the rows, the switch row's gate bars each under its own
    switch_gaps = [270, 1200, 1600, 270, 270, 270, 270, 270]
    switches = Row.place(devices, SWITCH_ROW, 0, 0, switch_gaps)

    def gate_centre(islands, name):
        return next(left + finger.length // 2 for _, _, _, gates_at in islands
                    for left, finger in gates_at if finger.name == name)

    x = {
        "VBM": gate_centre(switches, "MBN1"),
        "VBN": gate_centre(switches, "MABN"),
        "NB": gate_centre(switches, "MNV"),
        "EN": gate_centre(switches, "MEN"),
        "ENB": (switches[5][0].x0 + switches[-1][0].x1) // 2,
    }
    lanes = {
        x["VBM"]: ["VBM", "TAIL", "VS7"],
        x["VBM"] + LANE: ["VSS"],
        x["VBM"] + 2 * LANE: ["IB", "INP", "VBQ"],
        x["VBN"]: ["VBN"],
        x["VBN"] + LANE: ["VDD"],
        x["VBN"] + 2 * LANE: ["A"],
        x["VBN"] + 3 * LANE: ["X"],
        x["VBN"] + 4 * LANE: ["OUT"],
        x["VBN"] + 5 * LANE: ["R"],
        x["NB"]: ["NB"],
        x["NB"] + LANE: ["PB"],
        x["NB"] + 2 * LANE: ["P"],
        x["NB"] + 3 * LANE: ["VZ"],
        x["EN"]: ["EN"],
        x["EN"] + LANE: ["VBP"],
        x["ENB"]: ["ENB"],
        x["ENB"] + LANE: ["D1"],
        x["ENB"] + 2 * LANE: ["INN"],
    }
    places = sorted(lanes)
    if min(b - a for a, b in zip(places, places[1:])) < LANE:
        sys.exit(f"spines closer than {LANE} nm")
    x = {net: at for at, nets in lanes.items() for net in nets}
    band = places[-1] + LANE

    span = max(Row.length(devices, islands) for islands in [STAGE_ROW, SINK_ROW, SOURCE_ROWS[0]] + MIRROR_ROWS
               + OUTPUT_ROWS + PAIR_ROWS)

    block_x = max([Row.length(devices, islands) for islands in PAIR_ROWS]
                  + [Row.length(devices, islands, [270, LVT_GAP]) for islands in SOURCE_ROWS]) + 1500

    def reach(*nets):
        return {net: x[net] for net in nets}

    # substrate: switches and bias stacks, second stage, mirror, current sinks
    y = 0
    tap_strip(canvas, "p", 0, span, y, "VSS", x["VSS"])
    switch_tracks = ["VSS", "VBM", "VBN", "P", "X", "VBP", "NB", "PB", "IB", "D1", "OUT", "VZ"]
    y += 1600 + 300 + len(switch_tracks) * 700
    switch = Row(canvas, devices, SWITCH_ROW, 0, y, {"VBM": "top", "VBN": "top", "NB": "top", "EN": "top",
                                                     "ENB": "top"},
                 switch_tracks, below=True, reach=reach(*switch_tracks), gaps=switch_gaps)
    y = switch.top + 1000 + BAR_GAP + BAR
    stage = Row(canvas, devices, STAGE_ROW, 0, y, {"X": "top", "R": "bottom", "VZ": "bottom"},
                ["OUT", "VSS", "R", "C", "A"], reach=reach("OUT", "VSS", "R", "A"), dummy="M6DUM")
    y = stage.top + 700
    tap_strip(canvas, "p", 0, span, y, "VSS", x["VSS"])
    y += 700
    mirrors = []
    for islands in MIRROR_ROWS:
        mirror = Row(canvas, devices, islands, 0, y, {"D1": "top"}, ["D1", "X", "VSS"],
                     reach=reach("D1", "X", "VSS"), dummy="M3DUM")
        mirrors.append(mirror)
        y = mirror.top + 700
    sink = Row(canvas, devices, SINK_ROW, 0, y, {"NB": "top"}, ["X", "NB", "VSS"], reach=reach("X", "NB", "VSS"))
    y = sink.top + 700
    tap_strip(canvas, "p", 0, span, y, "VSS", x["VSS"])
    nmos_top = y

    # n-well on VDD: pair, current sources, output rows, pull-ups
    y += 1300
    well_bottom = y - 800
    tap_strip(canvas, "n", 0, span, y, "VDD", x["VDD"])
    y += 800
    pairs = []
    for islands in PAIR_ROWS:
        pair = Row(canvas, devices, islands, 0, y + BAR_GAP + BAR, {"INN": "top", "INP": "bottom"},
                   ["VDD", "D1", "TAIL", "X"], reach=reach("VDD", "D1", "TAIL", "X"), dummy="MDUM")
        pairs.append(pair)
        y = pair.top + 700
    sources = []
    for islands in SOURCE_ROWS:
        y += 300
        tap_strip(canvas, "n", 0, block_x - 1000, y, "VDD", x["VDD"])
        tracks = ["VDD", "TAIL", "PB", "P", "NB", "A", "VZ"] if len(islands) == 3 else ["VDD", "TAIL", "PB", "P", "VBN"]
        row = Row(canvas, devices, islands, 0, y + 800 + BAR_GAP + BAR, {"PB": "top", "A": "bottom"}, tracks,
                  reach=reach(*tracks), gaps=[270, LVT_GAP])
        sources.append(row)
        y = row.top + 700
    outputs = []
    for islands in OUTPUT_ROWS:
        y += 300
        tap_strip(canvas, "n", 0, span, y, "VDD", x["VDD"])
        row = Row(canvas, devices, islands, 0, y + 800 + BAR_GAP + BAR, {"P": "top", "ENB": "bottom"},
                  ["VS7", "OUT", "VDD"], reach=reach("VS7", "OUT", "VDD"), dummy="M7DUM",
                  gaps=[270, 270, LVT_GAP])
        outputs.append(row)
        y = row.top + 700
    y += 300
    tap_strip(canvas, "n", 0, span, y, "VDD", x["VDD"])
    top_tracks = ["VDD", "VBQ", "PB", "VBP"]
    y += 1000 + len(top_tracks) * 700
    top_islands = [diff for diff, *_ in Row.place(devices, TOP_ROW, 0, 0)]
    en_left = x["EN"] - 365
    top = Row(canvas, devices, TOP_ROW, x["VBQ"] + 300, y, {"VBQ": "top", "EN": "top"}, top_tracks, below=True,
              reach=reach(*top_tracks), gaps=[en_left - x["VBQ"] - 300 - top_islands[0].x1])
    well_top = top.top + 800
    right = max(row.x1 for row in sources + outputs + pairs + [top]) + WELL_MARGIN

    # MBP2 and MABp, each in the n-well on its source, over the main well
    y = well_top + 1300 + WELL_MARGIN + TAP // 2 + 400
    control_islands = Row.place(devices, CONTROL_ROW, 0, 0, [WELL_SPLIT])
    mabp_x0 = control_islands[1][0].x0
    tap_strip(canvas, "n", mabp_x0, control_islands[1][0].x1, y, "P", x["P"])
    control = Row(canvas, devices, CONTROL_ROW, 0, y + TAP // 2 + 700, {"VBP": "top"}, ["X", "P", "VBP", "VBQ"],
                  reach=reach("X", "P", "VBP", "VBQ"), gaps=[WELL_SPLIT])
    vbq_y = control.top + 600
    tap_strip(canvas, "n", 0, control_islands[0][0].x1, vbq_y, "VBQ", x["VBQ"])
    mbp2 = control.islands[0][0]
    mabp = control.islands[1][0]
    canvas.rect("nwell", mbp2.x0 - WELL_MARGIN, y - TAP // 2 - WELL_MARGIN, mbp2.x1 + WELL_MARGIN,
                vbq_y + TAP // 2 + WELL_MARGIN)
    canvas.rect("nwell", mabp.x0 - WELL_MARGIN, y - TAP // 2 - WELL_MARGIN, mabp.x1 + WELL_MARGIN,
                control.top + WELL_MARGIN)

    # gate bars to their spines
    for net in ("VBM", "VBN", "NB", "EN", "ENB"):
        switch.bar_to(net, x[net])
    for net in ("X", "R", "VZ"):
        stage.bar_to(net, x[net])
    for mirror in mirrors:
        mirror.bar_to("D1", x["D1"])
    sink.bar_to("NB", x["NB"])
    for pair in pairs:
        pair.bar_to("INN", x["INN"])
        pair.bar_to("INP", x["INP"])
    for row in sources:
        row.bar_to("PB", x["PB"])
    for row in outputs:
        row.bar_to("P", x["P"])
        row.bar_to("ENB", x["ENB"])
    for net in ("VBQ", "EN"):
        top.bar_to(net, x[net])
    sources[0].bar_to("A", x["A"])
    control.bar_to("VBP", x["VBP"])

    # nulling device and its replica copy, each in its own p-well, beside the pair and sources
    outer, mz, _ = nulling_block(canvas, devices, block_x, pairs[0].bottom, NULLING_ROW, REPLICA_ROW, x)

    # the main n-well around the block's ring, which it joins: Magic wants 4.5 um from a deep n-well to
    # any other n-well
    well = db.Region(db.Box(-WELL_MARGIN, well_bottom, right, well_top))
    well -= db.Region(db.Box(outer.x0 + 200, outer.y0 + 200, outer.x1, outer.y1 - 200))
    canvas.cell.shapes(canvas.layout.layer(*LAYERS["nwell"])).insert(well)

    # the pole capacitor over the substrate rows, its bottom plate on VDD
    width, length = nm(CP[2]), nm(CP[3])
    cp, cp_plate = capacitor(canvas, band + 700, (switch.bottom + nmos_top - length) // 2, width, length,
                             CP[4], CP[5])
    canvas.rect("met4", x["P"] - 300, cp.yc - 500, cp.x0 + 1100, cp.yc + 500, "P")
    canvas.rect("via3", x["P"] - 100, cp.yc - 100, x["P"] + 100, cp.yc + 100)
    plate_tab(canvas, cp, cp_plate, CP[5], x[CP[5]], side="left")

    # Cc over the output rows, its bottom plate on OUT, its top plate down to Mz's drain
    width, length = nm(CC[2]), nm(CC[3])
    cc, cc_plate = capacitor(canvas, band + 700, outer.y1 + 1500, width, length, CC[4], CC[5])
    plate_tab(canvas, cc, cc_plate, CC[5], x[CC[5]], side="left")
    top_plate_to_drain(canvas, cc, cc_plate, mz.tracks[CC[4]], mz.x1, CC[4])

    # spines and port labels
    for net, at in x.items():
        spine(canvas, net, at, label=net if net in ("VSS", "VDD", "EN", "IB", "INN", "INP", "ENB", "OUT") else None)

    return draw.write(canvas.layout, path)


def main():
    draw.main(build, "draw shrike_core_ab", "layout/shrike_core_ab.py")


if __name__ == "__main__":
    main()

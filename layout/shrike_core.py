#!/usr/bin/env python3
import sys

import draw
from draw import (BAR, BAR_GAP, Canvas, Device, Row, capacitor, nm, nulling_block, plate_tab, spine,
                  tap_strip, top_plate_to_drain)

# device table, as in cells/shrike_pair.spice, shrike_stage2.spice and shrike_replica.spice
# W and L in um; W is the total over the fingers
DEVICES = [
    # name    model            W      L      fingers  drain   gate    source  body
    ("MPB",   "pfet_01v8",     40,    2,     2,       "PB",   "PB",   "VDD",  "VDD"),
    ("M5",    "pfet_01v8",     160,   2,     8,       "TAIL", "PB",   "VDD",  "VDD"),
    ("M1",    "pfet_01v8_lvt", 66,    1.65,  16,      "D1",   "INN",  "TAIL", "VDD"),
    ("M2",    "pfet_01v8_lvt", 66,    1.65,  16,      "X",    "INP",  "TAIL", "VDD"),
    ("M3",    "nfet_01v8_lvt", 46.4,  2.5,   16,      "D1",   "D1",   "VSS",  "VSS"),
    ("M4",    "nfet_01v8_lvt", 46.4,  2.5,   16,      "X",    "D1",   "VSS",  "VSS"),
    ("MEN",   "nfet_01v8",     2,     0.15,  1,       "PB",   "EN",   "IB",   "VSS"),
    ("MPBU",  "pfet_01v8",     1,     0.15,  1,       "PB",   "EN",   "VDD",  "VDD"),
    ("MD1D",  "nfet_01v8",     1,     0.15,  1,       "D1",   "ENB",  "VSS",  "VSS"),
    ("MXD",   "nfet_01v8",     1,     0.15,  1,       "X",    "ENB",  "VSS",  "VSS"),
    ("M7",    "pfet_01v8",     480,   2,     24,      "OUT",  "PB",   "VDD",  "VDD"),
    ("M6",    "nfet_01v8_lvt", 165,   1,     24,      "OUT",  "X",    "VSS",  "VSS"),
    ("MZ",    "nfet_01v8_lvt", 48.125, 1,    7,       "Y",    "VZ",   "X",    "X"),
    ("MOD",   "nfet_01v8",     1,     0.15,  1,       "OUT",  "ENB",  "VSS",  "VSS"),
    ("M9",    "pfet_01v8",     40,    2,     2,       "VZ",   "PB",   "VDD",  "VDD"),
    ("MZR",   "nfet_01v8_lvt", 13.75, 1,     2,       "VZ",   "VZ",   "R",    "R"),
    ("M6R",   "nfet_01v8_lvt", 13.75, 1,     2,       "R",    "R",    "VSS",  "VSS"),
    ("MZD",   "nfet_01v8",     1,     0.15,  1,       "VZ",   "ENB",  "VSS",  "VSS"),
    # pair dummies: every terminal on VDD, so lvs drops them
    ("MDUM",  "pfet_01v8_lvt", 16.5,  1.65,  4,       "VDD",  "VDD",  "VDD",  "VDD"),
]

# Cc: cap_mim_m3_1, top plate (capm, met4) first
CAPACITOR = ("XCC", "cap_mim_m3_1", 34, 34, "Y", "OUT")

# fingers on one diffusion, left to right, neighbours sharing a source or drain strip
PMOS_ROWS = [
    [[("M7", 6), ("M5", 4), ("MPB", 2), ("M7", 6)]],
    [[("M7", 6), ("M9", 2), ("M5", 4), ("M7", 6)]],
]
PAIR_ROWS = [
    [[("MDUM", 1)], [("M1", 4), ("M2", 8), ("M1", 4)], [("MDUM", 1)]],
    [[("MDUM", 1)], [("M2", 4), ("M1", 8), ("M2", 4)], [("MDUM", 1)]],
]
MIRROR_ROWS = [
    [[("M3", 2), ("M4", 4), ("M3", 4), ("M4", 4), ("M3", 2)]],
    [[("M4", 2), ("M3", 4), ("M4", 4), ("M3", 4), ("M4", 2)]],
]
STAGE_ROW = [[("M6", 24), ("M6R", 2)]]
SWITCH_ROW = [[("MEN", 1)], [("MD1D", 1), ("MXD", 1)], [("MOD", 1), ("MZD", 1)]]
PSWITCH_ROW = [[("MPBU", 1)]]
NULLING_ROW = [[("MZ", 7)]]
REPLICA_ROW = [[("MZR", 2)]]


def build(path):
    devices = {row[0]: Device(*row) for row in DEVICES}
    isolated = {name for islands in (NULLING_ROW, REPLICA_ROW) for island in islands for name, _ in island}
    for device in devices.values():
        if device.name not in isolated and device.body != ("VDD" if device.pmos else "VSS"):
            sys.exit(f"{device.name}: a body on {device.body} needs a well of its own")
    canvas = Canvas("shrike_core")

    # device column between two channels of spines
    rows = PMOS_ROWS + PAIR_ROWS + MIRROR_ROWS + [STAGE_ROW, SWITCH_ROW, PSWITCH_ROW]
    column = max(Row.length(devices, islands) for islands in rows)

    def centred(islands):
        return (column - Row.length(devices, islands)) // 2

    left_nets = ["VSS", "VDD", "EN", "IB", "INN", "INP"]
    lx = {net: -700 - k * 1100 for k, net in enumerate(left_nets)}
    right_nets = ["ENB", "D1", "X", "TAIL", "PB", "VZ", "R", "OUT"]
    rx = {net: column + 1200 + k * 1100 for k, net in enumerate(right_nets)}

    # substrate: disable switches, second stage, mirror
    y = 0
    tap_strip(canvas, "p", 0, column, y, "VSS", lx["VSS"])
    switch_tracks = ["VSS", "D1", "X", "OUT", "VZ", "PB", "IB"]
    reach = {"VSS": lx["VSS"], "D1": rx["D1"], "X": rx["X"], "OUT": rx["OUT"], "VZ": rx["VZ"],
             "PB": rx["PB"], "IB": lx["IB"]}
    y += 1600 + 300 + len(switch_tracks) * 700
    switches = Row(canvas, devices, SWITCH_ROW, centred(SWITCH_ROW), y, {"ENB": "top", "EN": "top"},
                   switch_tracks, below=True, reach=reach)
    y = switches.top + 1200
    stage = Row(canvas, devices, STAGE_ROW, centred(STAGE_ROW), y + BAR_GAP + BAR,
                {"X": "top", "R": "bottom"}, ["OUT", "VSS", "R"],
                reach={"OUT": rx["OUT"], "VSS": lx["VSS"], "R": rx["R"]})
    y = stage.top + 1000
    mirrors = []
    for islands in MIRROR_ROWS:
        mirror = Row(canvas, devices, islands, centred(islands), y, {"D1": "top"}, ["D1", "X", "VSS"],
                     reach={"D1": rx["D1"], "X": rx["X"], "VSS": lx["VSS"]})
        mirrors.append(mirror)
        y = mirror.top + 700
    tap_strip(canvas, "p", 0, column, y, "VSS", lx["VSS"])

    # n-well: pair, current sources, PB pull-up
    y += 1300
    well_bottom = y - 800
    tap_strip(canvas, "n", 0, column, y, "VDD", lx["VDD"])
    y += 800
    pairs = []
    for islands in PAIR_ROWS:
        pair = Row(canvas, devices, islands, centred(islands), y + BAR_GAP + BAR,
                   {"INN": "top", "INP": "bottom"}, ["VDD", "D1", "TAIL", "X"],
                   reach={"VDD": lx["VDD"], "D1": rx["D1"], "TAIL": rx["TAIL"], "X": rx["X"]}, dummy="MDUM")
        pairs.append(pair)
        y = pair.top + 700
    sources = []
    for islands in PMOS_ROWS:
        y += 300
        tap_strip(canvas, "n", 0, column, y, "VDD", lx["VDD"])
        row = Row(canvas, devices, islands, centred(islands), y + 800, {"PB": "top"},
                  ["VDD", "PB", "TAIL", "VZ", "OUT"],
                  reach={"VDD": lx["VDD"], "PB": rx["PB"], "TAIL": rx["TAIL"], "VZ": rx["VZ"],
                         "OUT": rx["OUT"]})
        sources.append(row)
        y = row.top + 700
    y += 300
    tap_strip(canvas, "n", 0, column, y, "VDD", lx["VDD"])
    y += 1000
    pswitch = Row(canvas, devices, PSWITCH_ROW, centred(PSWITCH_ROW), y + 1500, {"EN": "top"}, ["VDD", "PB"],
                  below=True, reach={"VDD": lx["VDD"], "PB": rx["PB"]})
    well_top = pswitch.top + 800
    canvas.rect("nwell", -500, well_bottom, column + 500, well_top)

    # gate bars out to the channels
    for row in sources:
        row.bar_to("PB", rx["PB"])
    for pair in pairs:
        pair.bar_to("INN", lx["INN"])
        pair.bar_to("INP", lx["INP"])
    for mirror in mirrors:
        mirror.bar_to("D1", rx["D1"])
    stage.bar_to("X", rx["X"])
    stage.bar_to("R", rx["R"])
    switches.bar_to("ENB", rx["ENB"])
    switches.bar_to("EN", lx["EN"])
    pswitch.bar_to("EN", lx["EN"])

    # nulling device and its replica copy, each in its own p-well
    block_x = max(rx.values()) + 2500
    outer, mz, _ = nulling_block(canvas, devices, block_x, pairs[0].bottom - 6000, NULLING_ROW, REPLICA_ROW, rx)

    # ring merged into the main n-well: Magic wants 4.5 um from a deep n-well to any other n-well
    canvas.rect("nwell", column, max(well_bottom, outer.y0) + 500, outer.x0 + 200,
                min(well_top, outer.y1) - 500)

    # Cc over the current sources, wired in met2 and below, so the MIM costs no area of its own
    width, length = nm(CAPACITOR[2]), nm(CAPACITOR[3])
    top_net, bottom_net = CAPACITOR[4], CAPACITOR[5]
    capm, plate = capacitor(canvas, (column - width) // 2, (sources[0].bottom + sources[-1].top - length) // 2,
                            width, length, top_net, bottom_net)

    # bottom plate out to the OUT spine on met4, top plate over the channel and down to Mz's drain
    plate_tab(canvas, capm, plate, bottom_net, rx[bottom_net])
    top_plate_to_drain(canvas, capm, plate, mz.tracks[top_net], mz.x1, top_net)

    # spines and port labels
    for net, x in lx.items():
        spine(canvas, net, x, label=net)
    for net, x in rx.items():
        spine(canvas, net, x, label=net if net in ("OUT", "ENB") else None)

    return draw.write(canvas.layout, path)


def main():
    draw.main(build, "draw shrike_core", "layout/shrike_core.py")


if __name__ == "__main__":
    main()

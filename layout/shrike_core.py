#!/usr/bin/env python3
import argparse
import os
import struct
import sys
import zlib

import klayout.db as db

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

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABELS = {"met3": (70, 5)}

# rules, in nm
GRID = 5
STRIP = 290          # contacted source or drain
ENDCAP = 130         # poly past diffusion
BAR_GAP = 350        # diffusion to gate bar
BAR = 370            # gate bar height
CUT = {"licon": 170, "mcon": 170, "via": 150}
PITCH = {"licon": 340, "mcon": 360, "via": 320}
IMPLANT = 125
LVT = 180
TRACK = 400
TRACK_SPACE = 300
SPINE = 600
TAP = 410
RING = 400 + 1030    # hole 1.03 um inside the dnwell, ring 0.4 um past it


def nm(value):
    return int(round(value * 1000 / GRID)) * GRID


class Device:
    def __init__(self, name, model, width, length, fingers, drain, gate, source, body):
        self.name, self.model, self.fingers = name, model, fingers
        self.drain, self.gate, self.source, self.body = drain, gate, source, body
        self.length = nm(length)
        self.finger = nm(width / fingers)
        if abs(self.finger * fingers / (width * 1000) - 1) > 0.002:
            sys.exit(f"{name}: W = {width} um does not split into {fingers} fingers on the {GRID} nm grid")
        self.pmos = model.startswith("pfet")
        self.lvt = model.endswith("lvt")


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    @property
    def xc(self):
        return (self.x0 + self.x1) // 2

    @property
    def yc(self):
        return (self.y0 + self.y1) // 2

    def grown(self, margin):
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.wires = {}

    def box(self, layer, box, net=None):
        x0, y0, x1, y1 = (round(value / GRID) * GRID for value in (box.x0, box.y0, box.x1, box.y1))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(x0, y0, x1, y1))
        if net:
            self.wires.setdefault((layer, net), []).append(Box(x0, y0, x1, y1))
        return box

    def rect(self, layer, x0, y0, x1, y1, net=None):
        return self.box(layer, Box(x0, y0, x1, y1), net)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, x, y))

    def cuts(self, layer, box, margin_x, margin_y=None):
        # centred array, kept margin_x and margin_y inside box
        margin_y = margin_x if margin_y is None else margin_y
        size, pitch = CUT[layer], PITCH[layer]
        placed = []
        for start, end, margin in ((box.x0, box.x1, margin_x), (box.y0, box.y1, margin_y)):
            room = end - start - 2 * margin
            count = max(1, (room - size) // pitch + 1)
            first = start + (end - start - (count - 1) * pitch - size) // 2
            placed.append([first + k * pitch for k in range(count)])
        for x in placed[0]:
            for y in placed[1]:
                self.rect(layer, x, y, x + size, y + size)
        return placed


class Row:
    # fingers on one or more diffusions in a line, gates joined by poly bars above or below, each
    # source and drain strapped on met1 and taken down to a met2 track of its net

    def __init__(self, canvas, devices, islands, x, y, gates, tracks, below=False, reach=None, dummy=None):
        self.canvas, self.x, self.y = canvas, x, y
        self.straps = []
        reach = reach or {}
        self.islands = self.place(devices, islands, x, y)
        self.x1 = self.islands[-1][0].x1
        self.width = max(diff.y1 - diff.y0 for diff, *_ in self.islands)
        self.top = y + self.width + ENDCAP
        self.bottom = y - ENDCAP

        # diffusion, implants, threshold
        for diff, device, strips, gates_at in self.islands:
            canvas.box("diff", diff)
        for layer, grow, members in (("psdm", IMPLANT, [i[0] for i in self.islands if i[1].pmos]),
                                     ("nsdm", IMPLANT, [i[0] for i in self.islands if not i[1].pmos]),
                                     ("lvtn", LVT, [i[0] for i in self.islands if i[1].lvt])):
            if members:
                cover = Box(min(b.x0 for b in members), min(b.y0 for b in members),
                            max(b.x1 for b in members), max(b.y1 for b in members))
                canvas.box(layer, cover.grown(grow))

        # source and drain contacts
        for diff, device, strips, gates_at in self.islands:
            for left, net in strips:
                column = Box(left, diff.y0, left + STRIP, diff.y1)
                xs, ys = canvas.cuts("licon", column, 60)
                li = canvas.rect("li", xs[0], ys[0] - 80, xs[0] + 170, ys[-1] + 170 + 80)
                xs, ys = canvas.cuts("mcon", Box(left, li.y0, left + STRIP, li.y1), 60, 0)
                strap = Box(left, ys[0] - 60, left + STRIP, ys[-1] + 170 + 60)
                self.straps.append((strap, net, diff))

        # gates and their bars
        sides = {"top": [], "bottom": []}
        for diff, device, strips, gates_at in self.islands:
            for left, finger in gates_at:
                side = gates[finger.gate] if finger.name != dummy else "top"
                sides[side].append((left, finger, diff))
        self.bars = {}
        for side, entries in sides.items():
            entries.sort(key=lambda entry: entry[0])
            runs = []
            for entry in entries:
                if runs and runs[-1][-1][1].gate == entry[1].gate and runs[-1][-1][1].name != dummy \
                        and entry[1].name != dummy:
                    runs[-1].append(entry)
                else:
                    runs.append([entry])
            for run in runs:
                self._bar(side, run, dummy)
        for side, entries in sides.items():
            for left, finger, diff in entries:
                if side == "top":
                    y0, y1 = diff.y0 - ENDCAP, self.y + self.width + BAR_GAP + 10
                else:
                    y0, y1 = self.y - BAR_GAP - 10, diff.y1 + ENDCAP
                canvas.rect("poly", left, y0, left + finger.length, y1)
        if sides["top"]:
            self.top = self.y + self.width + BAR_GAP + BAR
        if sides["bottom"]:
            self.bottom = self.y - BAR_GAP - BAR

        # met2 tracks over the diffusion, or below it
        self.tracks = {}
        spans = {}
        for strap, net, diff in self.straps:
            low, high = spans.get(net, (strap.x0, strap.x1))
            spans[net] = (min(low, strap.x0), max(high, strap.x1))
        tracks = [net for net in tracks if net in spans]
        for net, at in reach.items():
            if net not in spans:
                continue
            low, high = spans[net]
            spans[net] = (min(low, at - SPINE), max(high, at + SPINE))
        if below:
            pitch = TRACK + TRACK_SPACE
            levels = {net: self.bottom - 300 - TRACK // 2 - k * pitch for k, net in enumerate(tracks)}
            height = TRACK
            self.bottom = min(levels.values()) - TRACK // 2
        else:
            room = self.width - 600
            pitch = room // len(tracks)
            height = min(max(TRACK, pitch - TRACK_SPACE), 1000)
            if pitch - height < TRACK_SPACE - 1:
                sys.exit(f"no room for {len(tracks)} tracks on a {self.width} nm finger")
            levels = {net: self.y + self.width - 300 - pitch // 2 - k * pitch for k, net in enumerate(tracks)}
        for net in tracks:
            low, high = spans[net]
            level = levels[net]
            self.tracks[net] = canvas.rect("met2", low, level - height // 2, high, level + height // 2, net)
        for strap, net, diff in self.straps:
            level = levels[net]
            if below:
                strap = Box(strap.x0, level - height // 2, strap.x1, strap.y1)
            canvas.box("met1", strap, net)
            vias = 2 if height >= 700 else 1
            for k in range(vias):
                y = level + (k - (vias - 1) / 2) * PITCH["via"]
                canvas.rect("via", strap.xc - 75, int(y) - 75, strap.xc + 75, int(y) + 75)

    @staticmethod
    def place(devices, islands, x, y):
        placed = []
        for island in islands:
            width = {devices[name].finger for name, _ in island}
            if len(width) != 1:
                sys.exit(f"fingers of unequal width share a diffusion: {island}")
            nets, fingers = Row._chain(devices, island)
            start, strips, gates_at = x, [], []
            for k, net in enumerate(nets):
                strips.append((x, net))
                x += STRIP
                if k < len(fingers):
                    gates_at.append((x, fingers[k]))
                    x += fingers[k].length
            placed.append((Box(start, y, x, y + width.pop()), fingers[0], strips, gates_at))
            x += 270
        return placed

    @staticmethod
    def length(devices, islands):
        return Row.place(devices, islands, 0, 0)[-1][0].x1

    @staticmethod
    def _chain(devices, island):
        # strip nets and fingers, starting on a source where the chain allows
        first = devices[island[0][0]]
        for start in (first.source, first.drain):
            nets, fingers = [start], []
            for name, count in island:
                device = devices[name]
                if nets[-1] not in (device.source, device.drain):
                    break
                for _ in range(count):
                    fingers.append(device)
                    nets.append(device.drain if nets[-1] == device.source else device.source)
            else:
                return nets, fingers
        sys.exit(f"the fingers {island} cannot share one diffusion")

    def _bar(self, side, run, dummy):
        canvas = self.canvas
        if side == "top":
            y0 = self.y + self.width + BAR_GAP
        else:
            y0 = self.y - BAR_GAP - BAR
        centres = [left + finger.length // 2 for left, finger, diff in run]
        x0 = min(run[0][0], centres[0] - 135)
        x1 = max(run[-1][0] + run[-1][1].length, centres[-1] + 135)
        canvas.rect("poly", x0, y0, x1, y0 + BAR)
        ly0 = y0 + (BAR - 170) // 2
        for xc in centres:
            canvas.rect("licon", xc - 85, ly0, xc + 85, ly0 + 170)
        canvas.rect("npc", centres[0] - 185, ly0 - 100, centres[-1] + 185, ly0 + 270)
        canvas.rect("li", centres[0] - 165, ly0, centres[-1] + 165, ly0 + 170)
        net = run[0][1].gate
        if run[0][1].name == dummy:
            # dummy gate tied to its own source on li
            diff = run[0][2]
            strip = next(strips for box, _, strips, _ in self.islands if box is diff)[0][0]
            lx = strip + (STRIP - 170) // 2
            if side == "top":
                canvas.rect("li", lx, diff.yc, lx + 170, ly0 + 170)
            else:
                canvas.rect("li", lx, ly0, lx + 170, diff.yc)
            canvas.rect("li", min(lx, centres[0] - 165), ly0, max(lx + 170, centres[-1] + 165), ly0 + 170)
            return
        for xc in centres:
            canvas.rect("mcon", xc - 85, ly0, xc + 85, ly0 + 170)
        bar = canvas.rect("met1", centres[0] - 145, ly0 - 60, centres[-1] + 145, ly0 + 230)
        self.bars.setdefault(net, []).append(bar)

    def bar_to(self, net, x):
        # gate bar out to x on met1, then up to a met2 pad
        bar = self.bars[net][0]
        canvas = self.canvas
        if x < bar.x0:
            canvas.rect("met1", x - 200, bar.y0, bar.x0 + 10, bar.y1, net)
        elif x > bar.x1:
            canvas.rect("met1", bar.x1 - 10, bar.y0, x + 200, bar.y1, net)
        canvas.rect("met1", x - 200, bar.y0, x + 200, bar.y1, net)
        canvas.rect("via", x - 75, bar.yc - 75, x + 75, bar.yc + 75)
        canvas.rect("met2", x - 200, bar.yc - 200, x + 200, bar.yc + 200, net)
        return bar.yc


def tap_strip(canvas, kind, x0, x1, yc, net, reach=None):
    tap = canvas.rect("tap", x0, yc - TAP // 2, x1, yc + TAP // 2)
    canvas.box("psdm" if kind == "p" else "nsdm", tap.grown(IMPLANT))
    xs, ys = canvas.cuts("licon", tap, 120, 120)
    li = canvas.rect("li", xs[0] - 80, ys[0], xs[-1] + 170 + 80, ys[0] + 170)
    xs, ys = canvas.cuts("mcon", Box(li.x0, yc - 85, li.x1, yc + 85), 0, 0)
    canvas.rect("met1", xs[0] - 60, yc - 145, xs[-1] + 170 + 60, yc + 145, net)
    vx, _ = canvas.cuts("via", Box(xs[0] - 60, yc - 75, xs[-1] + 230, yc + 75), 200, 0)
    low, high = vx[0] - 100, vx[-1] + 150 + 100
    if reach is not None:
        low, high = min(low, reach - SPINE), max(high, reach + SPINE)
    return canvas.rect("met2", low, yc - 200, high, yc + 200, net)


def spine(canvas, net, x, label=None):
    # met3, joined to every met2 wire of its net that crosses it and to every met4 link
    crossing = [wire for wire in canvas.wires.get(("met2", net), [])
                if wire.x0 <= x - 200 and wire.x1 >= x + 200 and wire.y1 - wire.y0 >= 400]
    links = [wire for wire in canvas.wires.get(("met4", net), []) if wire.x0 <= x - 300 <= wire.x1]
    ends = [wire.y0 for wire in crossing + links] + [wire.y1 for wire in crossing + links]
    y0, y1 = min(ends), max(ends)
    canvas.rect("met3", x - SPINE // 2, y0, x + SPINE // 2, y1, net)
    for wire in crossing:
        canvas.rect("via2", x - 100, wire.yc - 100, x + 100, wire.yc + 100)
    for wire in links:
        canvas.rect("via3", x - 100, wire.yc - 100, x + 100, wire.yc + 100)
    if label:
        canvas.label("met3", x, (y0 + y1) // 2, label)


def link(canvas, net, x, y, spine_x):
    # met2 point up to a met4 wire over the channel
    canvas.rect("met2", x - 200, y - 200, x + 200, y + 200, net)
    canvas.rect("via2", x - 100, y - 100, x + 100, y + 100)
    canvas.rect("met3", x - 250, y - 250, x + 250, y + 250, net)
    canvas.rect("via3", x - 100, y - 100, x + 100, y + 100)
    canvas.rect("met4", min(x, spine_x) - 300, y - 300, max(x, spine_x) + 300, y + 300, net)


def isolated_wells(canvas, devices, x, y, rows):
    # each row in its own p-well hole of one nwell ring over one deep n-well, bottom first
    ring = RING
    margin = 600
    drawn, holes = [], []
    bottom = y + ring
    for islands, gate, tracks in rows:
        body = devices[islands[0][0][0]].body
        hole_y0 = bottom
        tap_y = hole_y0 + margin + TAP // 2
        row = Row(canvas, devices, islands, x + ring + margin, tap_y + TAP // 2 + 700 + ENDCAP,
                  {gate: "top"}, tracks)
        tap = tap_strip(canvas, "p", row.x + 300, row.x1 - 300, tap_y, body)
        hole = Box(x + ring, hole_y0, max(row.x1, row.x + 3000) + margin, row.top + margin)
        holes.append(hole)
        drawn.append((row, tap, body))
        bottom = hole.y1 + 2000
    right = max(hole.x1 for hole in holes)
    for hole in holes:
        hole.x1 = right
    outer = Box(x, y, right + ring, holes[-1].y1 + ring)
    canvas.box("dnwell", outer.grown(-400))
    well = db.Region(db.Box(outer.x0, outer.y0, outer.x1, outer.y1))
    for hole in holes:
        well -= db.Region(db.Box(hole.x0, hole.y0, hole.x1, hole.y1))
    canvas.cell.shapes(canvas.layout.layer(*LAYERS["nwell"])).insert(well)
    return outer, drawn


def capacitor(canvas, x, y, width, length, top_net, bottom_net):
    # met4 is only a comb over the capm, to keep its wiring capacitance to the bottom plate low
    capm = canvas.rect("capm", x, y, x + width, y + length)
    plate = canvas.box("met3", capm.grown(140), bottom_net)
    teeth = range(capm.x0 + 300, capm.x1 - 1099, 3000)
    for tooth in teeth:
        canvas.rect("met4", tooth, capm.y0 + 300, tooth + 800, capm.y1 - 300, top_net)
        for vy in range(capm.y0 + 600, capm.y1 - 799, 1500):
            canvas.rect("via3", tooth + 300, vy, tooth + 500, vy + 200)
    canvas.rect("met4", capm.x0 + 300, capm.yc - 500, teeth[-1] + 800, capm.yc + 500, top_net)
    return capm, plate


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
    inner = block_x + RING + 300
    nulling = (NULLING_ROW, "VZ", ["Y", "X"])
    replica = (REPLICA_ROW, "VZ", ["VZ", "R"])
    outer, wells = isolated_wells(canvas, devices, block_x, pairs[0].bottom - 6000, [nulling, replica])
    (mz, _, _), (mzr, _, _) = wells

    # ring merged into the main n-well: Magic wants 4.5 um from a deep n-well to any other n-well
    canvas.rect("nwell", column, max(well_bottom, outer.y0) + 500, outer.x0 + 200,
                min(well_top, outer.y1) - 500)

    # p-well taps to their body nets
    for row, tap, net in wells:
        track = row.tracks[net]
        canvas.rect("met2", inner - 200, tap.yc - 200, tap.x0 + 10, tap.yc + 200, net)
        canvas.rect("met2", inner - 200, tap.yc - 200, inner + 200, track.y1, net)
        canvas.rect("met2", inner - 200, track.y0, track.x0 + 10, track.y1, net)

    # replica diode
    diode_x = mzr.x1 + 500
    bar_y = mzr.bar_to("VZ", diode_x)
    vz = mzr.tracks["VZ"]
    canvas.rect("met2", vz.x1 - 10, vz.y0, diode_x + 200, vz.y1, "VZ")
    canvas.rect("met2", diode_x - 200, vz.y0, diode_x + 200, bar_y + 200, "VZ")

    # met4 links over the channel
    for row, net in ((mz, "X"), (mzr, "R"), (mzr, "VZ")):
        track = row.tracks[net]
        link(canvas, net, track.x0 + 300, track.yc, rx[net])
    gate_x = mz.bars["VZ"][0].x0 + 300
    link(canvas, "VZ", gate_x, mz.bar_to("VZ", gate_x), rx["VZ"])

    # Cc over the current sources, wired in met2 and below, so the MIM costs no area of its own
    width, length = nm(CAPACITOR[2]), nm(CAPACITOR[3])
    top_net, bottom_net = CAPACITOR[4], CAPACITOR[5]
    capm, plate = capacitor(canvas, (column - width) // 2, (sources[0].bottom + sources[-1].top - length) // 2,
                            width, length, top_net, bottom_net)

    # bottom plate out to the OUT spine on met4
    tab = canvas.rect("met3", plate.x1 - 10, capm.y0 + 1000, plate.x1 + 1600, capm.y0 + 2600, bottom_net)
    canvas.rect("via3", tab.x1 - 700, tab.yc - 100, tab.x1 - 500, tab.yc + 100)
    canvas.rect("met4", tab.x1 - 900, tab.yc - 500, rx[bottom_net] + 300, tab.yc + 500, bottom_net)

    # top plate over the channel, then down to Mz's drain
    drain = mz.tracks[top_net]
    strap_x = max(drain.x1, mz.x1) + 1500
    canvas.rect("met4", capm.x0 + 300, capm.yc - 500, strap_x + 500, capm.yc + 500, top_net)
    canvas.rect("via3", strap_x - 100, capm.yc - 100, strap_x + 100, capm.yc + 100)
    canvas.rect("met3", strap_x - 500, min(capm.yc, drain.y0) - 500, strap_x + 500,
                max(capm.yc, drain.y1) + 500, top_net)
    canvas.rect("met2", drain.x1 - 10, drain.y0, strap_x + 400, drain.y1, top_net)
    canvas.rect("via2", strap_x - 100, drain.yc - 100, strap_x + 100, drain.yc + 100)

    # spines and port labels
    for net, x in lx.items():
        spine(canvas, net, x, label=net)
    for net, x in rx.items():
        spine(canvas, net, x, label=net if net in ("OUT", "ENB") else None)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    canvas.layout.write(path)
    return canvas.layout


def picture(layout, path):
    import klayout.lay as lay

    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = os.path.join(kit, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(properties):
        sys.exit(f"no layer properties at {properties}")
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 900, 900)

    # say in the file what made it: a tEXt chunk after IHDR
    with open(path, "rb") as image:
        data = image.read()
    text = b"Comment\0generated by layout/shrike_core.py --png"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(path, "wb") as image:
        image.write(data[:33] + chunk + data[33:])


def main():
    parser = argparse.ArgumentParser(description="draw shrike_core")
    parser.add_argument("gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()
    layout = build(args.gds)
    if args.png:
        picture(layout, args.png)


if __name__ == "__main__":
    main()

import os
import struct
import sys
import zlib

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "polyres": (66, 13), "rpm": (86, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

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
ISLAND_GAP = 270
RING = 400 + 1030    # hole 1.03 um inside the dnwell, ring 0.4 um past it
HEAD = 2080          # poly resistor head past polyres; Magic's contact runs 80 nm further in
RES_SPACE = 480
RES_SLOT = (190, 2000, 520)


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

    def to_origin(self):
        # the bounding box's lower left corner to (0, 0), as a LEF abstract takes it
        box = self.cell.bbox()
        self.cell.transform(db.Trans(-box.left, -box.bottom))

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

    def __init__(self, canvas, devices, islands, x, y, gates, tracks, below=False, reach=None, dummy=None,
                 gaps=None):
        self.canvas, self.x, self.y = canvas, x, y
        self.straps = []
        reach = reach or {}
        self.islands = self.place(devices, islands, x, y, gaps)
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
    def place(devices, islands, x, y, gaps=None):
        # gaps holds the space after each island but the last, wider where a well edge passes
        gaps = gaps or [ISLAND_GAP] * len(islands)
        placed = []
        for island, gap in zip(islands, list(gaps) + [ISLAND_GAP]):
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
            x += gap
        return placed

    @staticmethod
    def length(devices, islands, gaps=None):
        return Row.place(devices, islands, 0, 0, gaps)[-1][0].x1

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


class ResistorRow:
    # res_high_po segments side by side, each running bottom to top, each head contacted up to a
    # met1 pad (met2 with metal="met2"). nets gives each segment's (bottom, top) nets, left to
    # right. A dummy at each end has both pads strapped on met1 to the net dummy, so lvs drops it.

    def __init__(self, canvas, x, y, width, length, nets, dummy=None, metal="met1"):
        width, length = nm(width), nm(length)
        pitch = width + RES_SPACE
        segments = [(net, None) for net in nets]
        if dummy:
            segments = [((dummy, dummy), "dummy")] + segments + [((dummy, dummy), "dummy")]
        self.pads, self.dummies = [], []
        height = 2 * HEAD + length
        for k, ((bottom_net, top_net), kind) in enumerate(segments):
            x0 = x + k * pitch
            canvas.rect("poly", x0, y, x0 + width, y + height)
            canvas.rect("polyres", x0, y + HEAD, x0 + width, y + HEAD + length)
            pads = []
            for net, y0, y1 in ((bottom_net, y, y + HEAD + 80), (top_net, y + height - HEAD - 80, y + height)):
                pads.append(self._head(canvas, Box(x0, y0, x0 + width, y1), net, metal))
            if kind:
                canvas.rect("met1", pads[0].x0, pads[0].y0, pads[0].x1, pads[1].y1, dummy)
                self.dummies.append(tuple(pads))
            else:
                self.pads.append(tuple(pads))

        # one implant, block and marker over the row
        poly = Box(x, y, x + len(segments) * pitch - RES_SPACE, y + height)
        canvas.box("npc", poly.grown(95))
        canvas.box("psdm", poly.grown(110))
        self.outline = canvas.box("rpm", poly.grown(200))
        self.x1, self.bottom, self.top = poly.x1, poly.y0, poly.y1

    @staticmethod
    def _head(canvas, head, net, metal):
        # 0.19 x 2.0 um slots. The head box runs 80 nm into the body, as Magic's contact does, so
        # each slot meets the polyres edge.
        size, length, space = RES_SLOT
        count = max(1, (head.x1 - head.x0 - 160 + space) // (size + space))
        first = head.xc - (count * (size + space) - space) // 2
        for k in range(count):
            x0 = first + k * (size + space)
            canvas.rect("licon", x0, head.y0 + 80, x0 + size, head.y0 + 80 + length)
        canvas.box("li", head)
        xs, ys = canvas.cuts("mcon", head, 80)
        pad = canvas.rect("met1", xs[0] - 60, ys[0] - 60, xs[-1] + 170 + 60, ys[-1] + 170 + 60, net)
        if metal == "met2":
            canvas.cuts("via", pad, 85)
            canvas.box("met2", pad, net)
        return pad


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


def nulling_block(canvas, devices, x, y, nulling, replica, spines):
    """Mz and its replica copy Mzr, each in an isolated p-well tied to its source, Mzr's diode, and
    met4 links from X, R and VZ to their spines. Returns the block's outline, Mz's row and Mzr's."""
    outer, wells = isolated_wells(canvas, devices, x, y, [(nulling, "VZ", ["Y", "X"]), (replica, "VZ", ["VZ", "R"])])
    (mz, _, _), (mzr, _, _) = wells
    inner = x + RING + 300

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

    # met4 links to the spines
    for row, net in ((mz, "X"), (mzr, "R"), (mzr, "VZ")):
        track = row.tracks[net]
        link(canvas, net, track.x0 + 300, track.yc, spines[net])
    gate_x = mz.bars["VZ"][0].x0 + 300
    link(canvas, "VZ", gate_x, mz.bar_to("VZ", gate_x), spines["VZ"])
    return outer, mz, mzr


def plate_tab(canvas, capm, plate, net, spine_x, side="right"):
    # the bottom plate out to a spine on met4, from a met3 tab on the spine's side
    y0, y1 = capm.y0 + 1000, capm.y0 + 2600
    if side == "right":
        tab = canvas.rect("met3", plate.x1 - 10, y0, plate.x1 + 1600, y1, net)
        canvas.rect("via3", tab.x1 - 700, tab.yc - 100, tab.x1 - 500, tab.yc + 100)
        canvas.rect("met4", tab.x1 - 900, tab.yc - 500, spine_x + 300, tab.yc + 500, net)
    else:
        tab = canvas.rect("met3", plate.x0 - 1600, y0, plate.x0 + 10, y1, net)
        canvas.rect("via3", tab.x0 + 500, tab.yc - 100, tab.x0 + 700, tab.yc + 100)
        canvas.rect("met4", spine_x - 300, tab.yc - 500, tab.x0 + 900, tab.yc + 500, net)
    return tab


def top_plate_to_drain(canvas, capm, plate, drain, right, net):
    # the top plate out to the right of both, then down (or up) to a drain track on met3
    strap_x = max(plate.x1, drain.x1, right) + 1500
    canvas.rect("met4", capm.x0 + 300, capm.yc - 500, strap_x + 500, capm.yc + 500, net)
    canvas.rect("via3", strap_x - 100, capm.yc - 100, strap_x + 100, capm.yc + 100)
    canvas.rect("met3", strap_x - 500, min(capm.yc, drain.y0) - 500, strap_x + 500,
                max(capm.yc, drain.y1) + 500, net)
    canvas.rect("met2", drain.x1 - 10, drain.y0, strap_x + 400, drain.y1, net)
    canvas.rect("via2", strap_x - 100, drain.yc - 100, strap_x + 100, drain.yc + 100)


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


# assembly of a reference under a core: the channel between them carries the joined nets, one
# met4 level a net
JOINED = ["VSS", "VDD", "EN", "ENB", "IB"]
PINS = ["VDD", "VSS", "EN", "INP", "INN", "OUT"]
CHANNEL = 2000
LEVEL = 1500
PAD = 1000


def ports(layout, cell):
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


def assemble(macro, core_name, bias_name, path):
    """Writes the cell macro to path: the core and the reference read from path's folder, the
    reference under the core's switch row, the joined nets across the channel between them, and
    met3 pins over the core's spines."""
    folder = os.path.dirname(os.path.abspath(path))
    layout = db.Layout()
    layout.dbu = 0.001
    for leaf in (core_name, bias_name):
        layout.read(os.path.join(folder, f"{leaf}.gds"))
        if layout.cell(leaf) is None:
            sys.exit(f"{leaf}.gds has no cell {leaf}")
    top = layout.create_cell(macro)
    core, bias = layout.cell(core_name), layout.cell(bias_name)

    def layer(name):
        return layout.layer(*LAYERS[name])

    def rect(name, x0, y0, x1, y1):
        top.shapes(layer(name)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    # the reference under the core's switch row, well away from the input pair
    core_ports, bias_ports = ports(layout, core), ports(layout, bias)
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
        if net not in core_ports:
            sys.exit(f"{core_name} has no port label for the pin {net}")
        x, y = core_ports[net].center().x, core_ports[net].center().y
        rect("met3", x - SPINE // 2, y - PAD, x + SPINE // 2, y + PAD)
        top.shapes(layout.layer(*LABELS["met3"])).insert(db.Text(net, x, y))

    box = top.bbox()
    top.transform(db.Trans(-box.left, -box.bottom))
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            sys.exit(f"a stray top cell {cell.name}")
    return write(layout, path)


def picture(layout, path, source):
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
    text = f"Comment\0generated by {source} --png".encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(path, "wb") as image:
        image.write(data[:33] + chunk + data[33:])


def write(layout, path):
    """Writes the layout to path, making its folder, and returns it."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    return layout


def main(build, description, source):
    """A drawing script's command line: build(GDS) draws the cell, --png also pictures it."""
    import argparse

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()
    layout = build(args.gds)
    if args.png:
        picture(layout, args.png, source)

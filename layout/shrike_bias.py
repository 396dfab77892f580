#!/usr/bin/env python3
import sys

import draw
from draw import (HEAD, RES_SPACE, TAP, Box, Canvas, Device, ResistorRow, Row, link, nm, spine,
                  tap_strip)

# device table, as in cells/shrike_bias.spice
# W and L in um; W is the total over the fingers
DEVICES = [
    # name    model        W      L      fingers  drain   gate    source  body
    ("MINP",  "pfet_01v8", 2,     0.15,  1,       "ENB",  "EN",   "VDD",  "VDD"),
    ("MINN",  "nfet_01v8", 1,     0.15,  1,       "ENB",  "EN",   "VSS",  "VSS"),
    ("MP1",   "pfet_01v8", 16,    2,     2,       "PG",   "PG",   "VDD",  "VDD"),
    ("MP2A",  "pfet_01v8", 16,    2,     2,       "ND",   "PG",   "RS",   "RS"),
    ("MP2B",  "pfet_01v8", 16,    2,     2,       "ND",   "PG",   "RS",   "RS"),
    ("MP2C",  "pfet_01v8", 16,    2,     2,       "ND",   "PG",   "RS",   "RS"),
    ("MP2D",  "pfet_01v8", 16,    2,     2,       "ND",   "PG",   "RS",   "RS"),
    ("MN1",   "nfet_01v8", 20,    4,     2,       "PG",   "ND",   "VSS",  "VSS"),
    ("MN2",   "nfet_01v8", 20,    4,     2,       "ND",   "ND",   "VSS",  "VSS"),
    ("MNO",   "nfet_01v8", 20,    4,     2,       "IB",   "ND",   "VSS",  "VSS"),
    ("MDP",   "pfet_01v8", 0.42,  20,    1,       "S",    "VSS",  "VDD",  "VDD"),
    ("MDN",   "nfet_01v8", 10,    4,     2,       "S",    "ND",   "VSS",  "VSS"),
    ("MSU",   "nfet_01v8", 1,     0.5,   1,       "PG",   "S",    "SE",   "VSS"),
    ("MSE",   "nfet_01v8", 1,     0.15,  1,       "SE",   "EN",   "VSS",  "VSS"),
    ("MPEN",  "pfet_01v8", 1,     0.15,  1,       "PG",   "EN",   "VDD",  "VDD"),
    ("MNEN",  "nfet_01v8", 1,     0.15,  1,       "ND",   "ENB",  "VSS",  "VSS"),
    # end dummies: every terminal on one net, so lvs drops them
    ("MPD",   "pfet_01v8", 8,     2,     1,       "RS",   "RS",   "RS",   "RS"),
    ("MND",   "nfet_01v8", 10,    4,     1,       "VSS",  "VSS",  "VSS",  "VSS"),
]

# R1 and R2: res_high_po_1p41, folded, with a dummy segment at each end
RESISTOR = (1.41, 23.5)
RESISTOR_NETS = [("RM", "VDD"), ("RM", "RS")]

# pmos mirror, A A 1 A A, the MP2 halves in their own n-wells on RS and MP1's on VDD
PMOS_ROW = [[("MPD", 1)], [("MP2A", 2), ("MP2B", 2)], [("MP1", 2)], [("MP2C", 2), ("MP2D", 2)], [("MPD", 1)]]
# nmos mirror, one finger a diffusion, so that every finger sees the same edges
NMOS_ROW = [[("MND", 1)], [("MN1", 1)], [("MN2", 1)], [("MNO", 1)], [("MNO", 1)], [("MN2", 1)], [("MN1", 1)],
            [("MND", 1)]]
# start-up, disable switches and the EN inverter, pmos on the left in an n-well of their own
BAND_ROW = [[("MDP", 1)], [("MINP", 1)], [("MPEN", 1)], [("MINN", 1), ("MSE", 1)], [("MSU", 1)], [("MNEN", 1)],
            [("MDN", 2)]]

# 0.4 um of well past each pdiff and 1.3 um between the wells
WELL_SPLIT = 2100
# 0.4 um of well past the pdiff and 0.6 um on to the ndiff
WELL_EDGE = 1000
WELL_MARGIN = 400
SPINE_PITCH = 900


def build(path):
    devices = {row[0]: Device(*row) for row in DEVICES}
    canvas = Canvas("shrike_bias")

    # device column, every row centred on the widest
    pmos_gaps = [270, WELL_SPLIT, WELL_SPLIT, 270]
    band_gaps = [270, 270, WELL_EDGE, 270, 270, 270]
    column = max(Row.length(devices, NMOS_ROW), Row.length(devices, PMOS_ROW, pmos_gaps),
                 Row.length(devices, BAND_ROW, band_gaps))
    pmos_x = (column - Row.length(devices, PMOS_ROW, pmos_gaps)) // 2
    band_x = (column - Row.length(devices, BAND_ROW, band_gaps)) // 2
    nmos_x = (column - Row.length(devices, NMOS_ROW)) // 2

    # spines over the rows, each where its net's gate bar or track already lies
    pmos_islands = Row.place(devices, PMOS_ROW, pmos_x, 0, pmos_gaps)
    band_islands = Row.place(devices, BAND_ROW, band_x, 0, band_gaps)

    def gate_centre(islands, name):
        return next(left + finger.length // 2 for _, _, _, gates_at in islands
                    for left, finger in gates_at if finger.name == name)

    x = {
        "VSS": gate_centre(band_islands, "MDP"),
        "VDD": pmos_islands[2][0].xc,
        "EN": gate_centre(band_islands, "MINP"),
        "PG": (band_islands[2][0].x1 + band_islands[3][0].x0) // 2,
        "S": gate_centre(band_islands, "MSU"),
        "ENB": gate_centre(band_islands, "MNEN"),
        "ND": band_islands[-1][0].xc,
        "VSS2": band_islands[-1][0].x1 - 1000,
        "RS": pmos_islands[0][0].xc,
        "RS2": pmos_islands[4][0].xc,
    }
    x["IB"] = (x["VDD"] + x["PG"]) // 2
    for group in (("VSS", "VDD", "EN", "PG", "S", "ENB", "ND", "VSS2"),
                  ("VSS", "VDD", "IB", "PG", "ND", "VSS2"), ("RS", "VDD", "PG", "ND", "RS2")):
        places = sorted(x[net] for net in group)
        if min(b - a for a, b in zip(places, places[1:])) < SPINE_PITCH:
            sys.exit(f"spines {group} closer than {SPINE_PITCH} nm")

    # band: start-up, switches, inverter
    y = 0
    pwell_x0 = band_islands[3][0].x0
    nwell_x1 = band_islands[2][0].x1 + WELL_MARGIN
    tap_strip(canvas, "n", band_x, band_islands[2][0].x1, y, "VDD")
    tap_strip(canvas, "p", pwell_x0, band_islands[-1][0].x1, y, "VSS")
    band_tracks = ["SE", "VSS", "S", "PG", "ENB", "ND", "VDD"]
    band = Row(canvas, devices, BAND_ROW, band_x, y + 5600,
               {"VSS": "top", "EN": "top", "S": "top", "ENB": "top", "ND": "top"}, band_tracks, below=True,
               reach={"PG": x["PG"], "ENB": x["ENB"], "ND": x["ND"]}, gaps=band_gaps)
    pmos_top = max(diff.y1 for diff, device, _, _ in band.islands if device.pmos)
    canvas.rect("nwell", band_x - WELL_MARGIN, y - 600, nwell_x1, pmos_top + WELL_MARGIN)

    # nmos mirror between two substrate taps
    y = band.top + 700
    tap_strip(canvas, "p", 0, column, y, "VSS")
    mirror = Row(canvas, devices, NMOS_ROW, nmos_x, y + 1000, {"ND": "top"}, ["VSS", "PG", "ND", "IB"],
                 reach={"PG": x["PG"], "ND": x["ND"], "IB": x["IB"]}, dummy="MND")
    y = mirror.top + 700
    res_x = column + WELL_MARGIN + 1500
    dummy_x = [res_x + k * (nm(RESISTOR[0]) + RES_SPACE) + nm(RESISTOR[0]) // 2
               for k in (0, len(RESISTOR_NETS) + 1)]
    tap_strip(canvas, "p", 0, column, y, "VSS", reach=dummy_x[1])

    # dummy segments to VSS through the tap's met2
    for centre in dummy_x:
        canvas.cuts("via", Box(centre - 400, y - 200, centre + 400, y + 200), 85)

    # pmos mirror, three n-wells, each with its tap along the top
    pmos = Row(canvas, devices, PMOS_ROW, pmos_x, y + 2000, {"PG": "bottom"}, ["RS", "ND", "VDD", "PG"],
               reach={"VDD": x["VDD"], "PG": x["PG"], "ND": x["ND"]}, dummy="MPD", gaps=pmos_gaps)
    y = pmos.top + 700
    diffs = [diff for diff, *_ in pmos.islands]
    wells = [(diffs[0].x0, diffs[1].x1, "RS"), (diffs[2].x0, diffs[2].x1, "VDD"), (diffs[3].x0, diffs[4].x1, "RS")]
    for x0, x1, net in wells:
        tap_strip(canvas, "n", x0, x1, y, net)
        canvas.rect("nwell", x0 - WELL_MARGIN, pmos.y - WELL_MARGIN, x1 + WELL_MARGIN, y + TAP // 2 + WELL_MARGIN)
    top = y + TAP // 2 + WELL_MARGIN

    # R1 and R2 beside the column, top heads level with the pmos taps
    resistors = ResistorRow(canvas, res_x, top - 2 * HEAD - nm(RESISTOR[1]) - 400, *RESISTOR,
                            RESISTOR_NETS, dummy="VSS", metal="met2")
    (r1_bottom, r1_top), (r2_bottom, r2_top) = resistors.pads
    canvas.rect("met1", r1_bottom.x0, r1_bottom.y0, r2_bottom.x1, r1_bottom.y1, "RM")

    # top heads out to their spines at two heights, since the two met4 wires overlap
    link(canvas, "VDD", r1_top.xc, r1_top.y1 - 400, x["VDD"])
    link(canvas, "RS", r2_top.xc, r2_top.y0 + 400, x["RS2"])

    # gate bars up to the spines
    band.bar_to("VSS", x["VSS"])
    band.bar_to("EN", x["EN"])
    band.bar_to("S", x["S"])
    band.bar_to("ENB", x["ENB"])
    band.bar_to("ND", x["ND"])
    mirror.bar_to("ND", x["ND"])
    pmos.bar_to("PG", x["PG"])

    # spines and port labels
    spine(canvas, "VSS", x["VSS"], label="VSS")
    spine(canvas, "VSS", x["VSS2"])
    spine(canvas, "VDD", x["VDD"], label="VDD")
    spine(canvas, "EN", x["EN"], label="EN")
    spine(canvas, "ENB", x["ENB"], label="ENB")
    spine(canvas, "IB", x["IB"], label="IB")
    spine(canvas, "PG", x["PG"])
    spine(canvas, "S", x["S"])
    spine(canvas, "ND", x["ND"])
    spine(canvas, "RS", x["RS"])
    spine(canvas, "RS", x["RS2"])

    return draw.write(canvas.layout, path)


def main():
    draw.main(build, "draw shrike_bias", "layout/shrike_bias.py")


if __name__ == "__main__":
    main()

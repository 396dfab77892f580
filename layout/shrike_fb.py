#!/usr/bin/env python3
import draw
from draw import Box, Canvas, ResistorRow, tap_strip

# segments left to right, as in cells/shrike_fb.spice: R1 outside, R2 inside, so the ratio holds
# under a linear gradient
MODEL_WIDTH = 0.69
LENGTH = 41
SEGMENTS = [
    # name    bottom  top
    ("XR1B",  "R1M",  "FB"),
    ("XR2A",  "R2M",  "FB"),
    ("XR2B",  "R2M",  "VSS"),
    ("XR1A",  "R1M",  "OUT"),
]


def band(pad, outer, height=600):
    # the part of a head pad nearest the segment's end
    if outer == "bottom":
        return Box(pad.x0, pad.y0, pad.x1, pad.y0 + height)
    return Box(pad.x0, pad.y1 - height, pad.x1, pad.y1)


def bridge(canvas, first, second, net, outer):
    # neighbouring pads joined on met1
    left, right = band(first, outer), band(second, outer)
    return canvas.rect("met1", left.x0, left.y0, right.x1, right.y1, net)


def jumper(canvas, pads, net, outer):
    # pads joined on met2, over the pads between them
    bands = [band(pad, outer) for pad in pads]
    for piece in bands:
        canvas.cuts("via", piece, 85)
    return canvas.rect("met2", bands[0].x0, bands[0].y0, bands[-1].x1, bands[-1].y1, net)


def build(path):
    canvas = Canvas("shrike_fb")
    row = ResistorRow(canvas, 0, 0, MODEL_WIDTH, LENGTH, [(bottom, top) for _, bottom, top in SEGMENTS],
                      dummy="VSS")
    pads = {name: pad for (name, _, _), pad in zip(SEGMENTS, row.pads)}

    # middle nodes, at the bottom heads
    bridge(canvas, pads["XR2A"][0], pads["XR2B"][0], "R2M", "bottom")
    jumper(canvas, [pads["XR1B"][0], pads["XR1A"][0]], "R1M", "bottom")

    # substrate tap under the row; the dummies carry VSS to the top of the row
    tap_y = row.bottom - 1500
    tap_strip(canvas, "p", row.dummies[0][0].x0, row.dummies[-1][0].x1, tap_y, "VSS")
    for bottom, top in row.dummies:
        canvas.rect("met1", bottom.x0, tap_y - 145, bottom.x1, bottom.y0 + 10, "VSS")
    canvas.label("met1", row.dummies[0][0].xc, tap_y, "VSS")

    # ports at the top heads: FB and OUT straight up on met1, VSS over OUT on met2
    fb = bridge(canvas, pads["XR1B"][1], pads["XR2A"][1], "FB", "top")
    jumper(canvas, [pads["XR2B"][1], row.dummies[-1][1]], "VSS", "top")
    port_y = row.top + 1000
    for net, pad in (("FB", Box(fb.x0, fb.y0, pads["XR1B"][1].x1, fb.y1)), ("OUT", pads["XR1A"][1])):
        stub = canvas.rect("met1", pad.x0, pad.y1 - 10, pad.x1, port_y, net)
        canvas.label("met1", stub.xc, port_y - 300, net)

    canvas.to_origin()
    return draw.write(canvas.layout, path)


def main():
    draw.main(build, "draw shrike_fb", "layout/shrike_fb.py")


if __name__ == "__main__":
    main()

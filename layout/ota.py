#!/usr/bin/env python3
"""Draws the OTA leaf (cells/ota.spice) as build/gds/ota.gds."""
import os

from mosfet import box, create, cuts, fet, label, layout, route_stubs, square, stubs, tap_strip, via_stack

create("ota")


# devices, in order along each row
# (name, L, finger W, fingers, drain, gate, source, lvt)
PMOS = [
    ("MB", 1, 10, 2, "ib", "ib", "vdd", False),
    ("MQ0", 0.15, 0.84, 1, "ib", "pdb", "vdd", False),
    ("MD0", 1, 10, 1, "vbnc", "ib", "vdd", False),
    ("MT", 1, 10, 20, "tail", "ib", "vdd", False),
    ("MSp", 1, 10, 6, "topp", "ib", "vdd", False),
    ("MKp", 1, 5, 6, "outp", "vbpc", "topp", True),
    ("MSn", 1, 10, 6, "topn", "ib", "vdd", False),
    ("MKn", 1, 5, 6, "outn", "vbpc", "topn", True),
    ("MC1", 1, 5, 1, "pa1", "pa", "vdd", True),
    ("MC0", 1, 5, 1, "pa", "pa", "pa1", True),
    ("MQ1", 0.15, 0.84, 1, "vbpc", "pdb", "vdd", False),
    ("MPD0", 0.15, 0.84, 1, "pdb", "pd", "vdd", False),
    ("MVpP", 0.35, 1, 1, "rap", "p2b", "vcm", True),
    ("MRpP", 0.35, 1, 1, "rbp", "p2b", "cmref", True),
    ("MVnP", 0.35, 1, 1, "ran", "p2b", "vcm", True),
    ("MRnP", 0.35, 1, 1, "rbn", "p2b", "cmref", True),
    ("MOpP", 0.35, 1, 1, "rap", "p1b", "outp", True),
    ("MCpP", 0.35, 1, 1, "rbp", "p1b", "ctrl", True),
    ("MOnP", 0.35, 1, 1, "ran", "p1b", "outn", True),
    ("MCnP", 0.35, 1, 1, "rbn", "p1b", "ctrl", True),
    ("MHpP", 0.35, 1, 1, "outp", "pdb", "vcm", True),
    ("MHnP", 0.35, 1, 1, "outn", "pdb", "vcm", True),
]

NMOS = [
    ("MC2", 2, 4, 1, "vbpc", "cmref", "pc1", False),
    ("MC3", 2, 4, 1, "pc1", "cmref", "vss", False),
    ("MD1", 1, 2, 1, "cmref", "vbnc", "nrep", False),
    ("MD2", 2, 4, 1, "nrep", "cmref", "vss", False),
    ("MAp", 1, 2, 6, "outp", "vbnc", "foldp", False),
    ("MAn", 1, 2, 6, "outn", "vbnc", "foldn", False),
    ("MFp", 2, 4, 8, "foldp", "cmref", "vss", False),
    ("MGp", 2, 4, 8, "foldp", "ctrl", "vss", False),
    ("MGn", 2, 4, 8, "foldn", "ctrl", "vss", False),
    ("MFn", 2, 4, 8, "foldn", "cmref", "vss", False),
    ("MQ2", 0.15, 0.42, 1, "cmref", "pd", "vss", False),
    ("MQ3", 0.15, 0.42, 1, "ctrl", "pd", "vss", False),
    ("MPD1", 0.15, 0.42, 1, "pdb", "pd", "vss", False),
    ("MVpN", 0.35, 1, 1, "rap", "p2", "vcm", True),
    ("MRpN", 0.35, 1, 1, "rbp", "p2", "cmref", True),
    ("MVnN", 0.35, 1, 1, "ran", "p2", "vcm", True),
    ("MRnN", 0.35, 1, 1, "rbn", "p2", "cmref", True),
    ("MOpN", 0.35, 1, 1, "rap", "p1", "outp", True),
    ("MCpN", 0.35, 1, 1, "rbp", "p1", "ctrl", True),
    ("MOnN", 0.35, 1, 1, "ran", "p1", "outn", True),
    ("MCnN", 0.35, 1, 1, "rbn", "p1", "ctrl", True),
    ("MHpN", 0.35, 1, 1, "outp", "pd", "vcm", True),
    ("MHnN", 0.35, 1, 1, "outn", "pd", "vcm", True),
]

# Input pair as 36 single fingers in ABBA order, a dummy at each end.
# The dummies sit wholly on tail, their well's own net, so that no p+ diffusion
# forward-biases against the well and LVS drops them as shorted.
PAIR = [("DUM", 1, 10, 1, "tail", "tail", "tail", True)]
for block in range(9):
    for side in "ABBA":
        if side == "A":
            PAIR.append(("MIP", 1, 10, 1, "foldn", "inp", "tail", True))
        else:
            PAIR.append(("MIN", 1, 10, 1, "foldp", "inn", "tail", True))
PAIR.append(("DUM", 1, 10, 1, "tail", "tail", "tail", True))


def row(devices, x0, base, flip, pmos, well_net):
    """A run of devices sharing one well tap along the far side."""
    tallest = max(d[2] for d in devices)
    x = x0 + 2.0
    for name, L, width, fingers, drain, gate, source, lvt in devices:
        right = fet(x, base, flip, L, width, fingers, (drain, gate, source), pmos, lvt)
        x = right + 1.6
    end = x - 1.0

    # tap strip and rail
    tap_strip(x0 + 0.3, end, tallest + 1.3, base, flip, pmos, well_net, [x0 + 0.6])
    return end + 0.3


# channel of met3 tracks between the rows
NETS = ["vdd", "vss", "ib", "tail", "inp", "inn", "foldp", "foldn", "topp", "topn",
        "outp", "outn", "vbpc", "vbnc", "pa", "pa1", "pc1", "nrep", "cmref", "ctrl",
        "pd", "pdb", "vcm", "p1", "p1b", "p2", "p2b", "rap", "rbp", "ran", "rbn"]
TRACK = 0.8
track_y = {net: i * TRACK for i, net in enumerate(NETS)}
channel_top = (len(NETS) - 1) * TRACK + 0.2
channel_bottom = -0.2

pmos_base = channel_top + 2.4
nmos_base = channel_bottom - 2.4
x = row(PMOS, 0, pmos_base, False, True, "vdd")
x = row(PAIR, x + 1.5, pmos_base, False, True, "tail")
pmos_end = x
nmos_end = row(NMOS, 0, nmos_base, True, False, "vss")


# CMFB capacitors in one line, common centroid for the sense pairs
# (name, top plate, bottom plate); the end units are dummies on vss
CAPS = [("DUM", "vss", "vss"), ("CRp", "rbp", "rap"), ("CSp0", "ctrl", "outp"),
        ("CSn0", "ctrl", "outn"), ("CSn1", "ctrl", "outn"), ("CSp1", "ctrl", "outp"),
        ("CRn", "rbn", "ran"), ("DUM", "vss", "vss")]
cap_top = channel_bottom - 1.6
cx = nmos_end + 2.0
for name, plate, bottom in CAPS:
    x0, y1 = cx, cap_top - 0.14
    x1, y0 = x0 + 6, y1 - 6
    box("capm", x0, y0, x1, y1)
    box("met4", x0, y0, x1, y1)
    box("met3", x0 - 0.14, y0 - 0.14, x1 + 1.6, y1 + 0.14)
    for i in range(7):
        for j in range(7):
            square("via3", x0 + 0.6 + i * 0.8, y0 + 0.6 + j * 0.8, 0.2)
    stubs.append((x0 + 1.0, y1, plate, "met4"))
    xb = x1 + 1.0
    square("via3", xb, y1 - 0.5, 0.2)
    stubs.append((xb, y1 - 0.5, bottom, "met4"))
    cx = x1 + 1.6 + 0.14 + 1.3


# High-resistance poly in straight segments joined in series
# (net at the first end, net at the last end, segments, body length each)
RESISTORS = [("pa", "vbpc", 8, 15.0), ("vbnc", "cmref", 6, 12.5)]
HEAD = 2.16
rx = pmos_end + 3.0
ry = channel_top + 2.0
res_left = rx
for first_net, last_net, segments, length in RESISTORS:
    body = length
    for k in range(segments):
        xs = rx + k * 1.2
        box("poly", xs, ry, xs + 0.35, ry + body + 2 * HEAD)
        box("polyres", xs, ry + HEAD, xs + 0.35, ry + HEAD + body)
        for y_head in (ry, ry + HEAD + body):
            box("li", xs, y_head + 0.1, xs + 0.35, y_head + HEAD - 0.1)
            box("met1", xs, y_head + 0.1, xs + 0.35, y_head + HEAD - 0.1)
            for yc in cuts(y_head + 0.2, y_head + HEAD - 0.2):
                square("licon", xs + 0.175, yc, 0.17)
                square("mcon", xs + 0.175, yc, 0.17)
        # series joins alternate between the top and bottom heads
        if k + 1 < segments:
            y_join = ry + HEAD + body + 0.1 if k % 2 == 0 else ry + 0.1
            box("met1", xs, y_join, xs + 1.2 + 0.35, y_join + 0.4)
    for xs, net in ((rx, first_net), (rx + (segments - 1) * 1.2, last_net)):
        via_stack(xs + 0.175, ry + 0.6, "met2")
        stubs.append((xs + 0.175, ry + 0.6, net, "met2"))
    rx += segments * 1.2 + 1.0
res_right = rx - 1.0
res_top = ry + max(r[3] for r in RESISTORS) + 2 * HEAD
box("rpm", res_left - 0.6, ry - 0.6, res_right + 0.6, res_top + 0.6)
box("psdm", res_left - 0.5, ry - 0.5, res_right + 0.5, res_top + 0.5)
box("npc", res_left - 0.5, ry - 0.5, res_right + 0.5, res_top + 0.5)


# stubs down or up to their tracks, then the tracks
span = route_stubs(track_y)
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "ib", "vcm", "p1", "p1b", "p2", "p2b", "pd"]
for net, (low, high) in span.items():
    yt = track_y[net]
    box("met3", low - 0.35, yt - 0.2, high + 0.35, yt + 0.2)
    if net in PORTS:
        box("met3_pin", low - 0.35, yt - 0.2, low + 0.35, yt + 0.2)
        label(net, low, yt)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/ota.gds")

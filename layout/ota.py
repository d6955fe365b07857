#!/usr/bin/env python3
"""Draws the OTA leaf (cells/ota.spice) as build/gds/ota.gds."""
import os
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "met3_label": (70, 5), "met3_pin": (70, 16),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota")
layer = {name: layout.layer(*gds) for name, gds in LAYERS.items()}


def snap(value):
    return int(round(value / 0.005)) * 5


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.Box(snap(min(x0, x1)), snap(min(y0, y1)),
                                          snap(max(x0, x1)), snap(max(y0, y1))))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(start, stop, pitch=0.36, size=0.17):
    # centres of a column of cuts that fits between start and stop
    count = max(1, int((stop - start - size) / pitch) + 1)
    middle = (start + stop) / 2
    return [middle + (i - (count - 1) / 2) * pitch for i in range(count)]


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

SD = 0.30           # diffusion between gates
STUB = 0.8          # pitch of the vertical stubs
stubs = []          # (x, y, net, layer of the stub)


def via_stack(x, y, upto):
    # met1 up to met2 (and met3, met4 for stubs that run on met4)
    square("via1", x, y, 0.15)
    box("met2", x - 0.16, y - 0.2, x + 0.16, y + 0.2)
    if upto == "met4":
        square("via2", x, y, 0.2)
        square("met3", x, y, 0.5)
        square("via3", x, y, 0.2)


def fet(x0, base, flip, L, width, fingers, nets, pmos, lvt):
    """One device with vertical fingers. The local y axis points away from the
    channel; flip mirrors it for the NMOS row. Returns the right edge."""
    def Y(y):
        return base - y if flip else base + y

    def b(name, xa, ya, xb, yb):
        box(name, xa, Y(ya), xb, Y(yb))

    drain, gate, source = nets
    stub_layer = "met4" if flip else "met2"
    total = fingers * L + (fingers + 1) * SD
    b("diff", x0, 0, x0 + total, width)
    b("psdm" if pmos else "nsdm", x0 - 0.125, -0.125, x0 + total + 0.125, width + 0.125)
    if lvt:
        b("lvtn", x0 - 0.18, -0.18, x0 + total + 0.18, width + 0.18)

    # fingers and gate bar
    first = x0 + SD
    last = x0 + SD + (fingers - 1) * (L + SD) + L
    for i in range(fingers):
        xf = x0 + SD + i * (L + SD)
        b("poly", xf, -0.62, xf + L, width + 0.13)
        b("licon", xf + L / 2 - 0.085, -0.52, xf + L / 2 + 0.085, -0.35)
    b("poly", first - 0.1, -0.62, last + 0.1, -0.25)
    b("npc", first - 0.2, -0.62, last + 0.2, -0.25)
    xg = x0 - 0.5
    b("li", xg - 0.085, -0.52, last - L / 2 + 0.085 + 0.08, -0.35)
    b("mcon", xg - 0.085, -0.52, xg + 0.085, -0.35)
    b("met1", xg - 0.2, -0.635, xg + 0.2, -0.235)
    gate_y = -0.435

    # source and drain strips
    contacts = cuts(0.12, width - 0.12)
    xd = x0 + 0.3
    xs = x0 + 1.1
    for i in range(fingers + 1):
        xc = x0 + SD / 2 + i * (L + SD)
        for yc in contacts:
            b("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
            b("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        b("li", xc - 0.085, contacts[0] - 0.185, xc + 0.085, contacts[-1] + 0.185)
        if i % 2 == 0:
            b("met1", xc - 0.115, -1.25, xc + 0.115, contacts[-1] + 0.145)
        else:
            b("met1", xc - 0.115, contacts[0] - 0.145, xc + 0.115, width + 0.75)
    strips = [x0 + SD / 2 + i * (L + SD) for i in range(fingers + 1)]
    drains = strips[1::2]
    sources = strips[0::2]
    b("met1", min(sources[0], xs) - 0.115, -1.25, max(sources[-1], xs) + 0.2, -0.85)
    b("met1", min(drains[0], xd) - 0.2, width + 0.35, max(drains[-1], xd) + 0.115, width + 0.75)

    for x, y, net in ((xg, gate_y, gate), (xd, width + 0.55, drain), (xs, -1.05, source)):
        via_stack(x, Y(y), stub_layer)
        stubs.append((x, Y(y), net, stub_layer))
    return max(x0 + total + 0.125, xs + 0.25)


def row(devices, x0, base, flip, pmos, well_net):
    """A run of devices sharing one well tap along the far side."""
    def Y(y):
        return base - y if flip else base + y

    tallest = max(d[2] for d in devices)
    x = x0 + 2.0
    for name, L, width, fingers, drain, gate, source, lvt in devices:
        right = fet(x, base, flip, L, width, fingers, (drain, gate, source), pmos, lvt)
        x = right + 1.6
    end = x - 1.0

    # tap strip and rail
    ty = tallest + 1.3
    box("tap", x0 + 0.3, Y(ty), end, Y(ty + 0.5))
    box("psdm" if not pmos else "nsdm", x0 + 0.175, Y(ty - 0.125), end + 0.125, Y(ty + 0.625))
    for xc in cuts(x0 + 0.4, end - 0.1):
        square("licon", xc, Y(ty + 0.25), 0.17)
        square("mcon", xc, Y(ty + 0.25), 0.17)
    box("li", x0 + 0.3, Y(ty + 0.165 - 0.1), end, Y(ty + 0.335 + 0.1))
    box("met1", x0 + 0.3, Y(ty + 0.05), end, Y(ty + 0.45))
    xr = x0 + 0.6
    via_stack(xr, Y(ty + 0.25), "met4" if flip else "met2")
    stubs.append((xr, Y(ty + 0.25), well_net, "met4" if flip else "met2"))
    if pmos:
        box("nwell", x0, Y(-0.6), end + 0.3, Y(ty + 0.8))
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
span = {}
for x, y, net, stub_layer in stubs:
    yt = track_y[net]
    reach = 0.2 if yt > y else -0.2
    if stub_layer == "met2":
        box("met2", x - 0.16, y - reach, x + 0.16, yt + reach)
        square("via2", x, yt, 0.2)
    else:
        box("met4", x - 0.2, y - reach, x + 0.2, yt + reach)
        square("via3", x, yt, 0.2)
    low, high = span.get(net, (x, x))
    span[net] = (min(low, x), max(high, x))

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "ib", "vcm", "p1", "p1b", "p2", "p2b", "pd"]
for net, (low, high) in span.items():
    yt = track_y[net]
    box("met3", low - 0.35, yt - 0.2, high + 0.35, yt + 0.2)
    if net in PORTS:
        box("met3_pin", low - 0.35, yt - 0.2, low + 0.35, yt + 0.2)
        for name in ("met3_label", "met3_pin"):
            top.shapes(layer[name]).insert(db.Text(net, db.Trans(snap(low), snap(yt))))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/ota.gds")

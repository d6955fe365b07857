"""Boxes, vias, transistors and taps that the layout scripts draw."""
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "met3_label": (70, 5), "met3_pin": (70, 16),
}
SD = 0.30           # diffusion between gates

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*gds) for name, gds in LAYERS.items()}
top = None
stubs = []          # (x, y, net, layer of the stub)


def create(name):
    # the one cell that every shape goes into
    global top
    top = layout.create_cell(name)
    return top


def snap(value):
    return int(round(value / 0.005)) * 5


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.Box(snap(min(x0, x1)), snap(min(y0, y1)),
                                          snap(max(x0, x1)), snap(max(y0, y1))))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(net, x, y):
    for name in ("met3_label", "met3_pin"):
        top.shapes(layer[name]).insert(db.Text(net, db.Trans(snap(x), snap(y))))


def cuts(start, stop, pitch=0.36, size=0.17):
    # centres of a column of cuts that fits between start and stop
    count = max(1, int((stop - start - size) / pitch) + 1)
    middle = (start + stop) / 2
    return [middle + (i - (count - 1) / 2) * pitch for i in range(count)]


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


def tap_strip(start, end, distance, base, flip, pmos, net, rails):
    """The well or substrate tap along a row, distance from the channel side of
    its devices, with a stub to net at each x in rails."""
    def Y(y):
        return base - y if flip else base + y

    box("tap", start, Y(distance), end, Y(distance + 0.5))
    box("nsdm" if pmos else "psdm", start - 0.125, Y(distance - 0.125), end + 0.125, Y(distance + 0.625))
    for xc in cuts(start + 0.1, end - 0.1):
        square("licon", xc, Y(distance + 0.25), 0.17)
        square("mcon", xc, Y(distance + 0.25), 0.17)
    box("li", start, Y(distance + 0.065), end, Y(distance + 0.435))
    box("met1", start, Y(distance + 0.05), end, Y(distance + 0.45))
    for xr in rails:
        via_stack(xr, Y(distance + 0.25), "met4" if flip else "met2")
        stubs.append((xr, Y(distance + 0.25), net, "met4" if flip else "met2"))
    if pmos:
        box("nwell", start - 0.3, Y(-0.6), end + 0.3, Y(distance + 0.8))


def route_stubs(track_y):
    """Runs every stub down or up to its net's track. Returns each net's span in x."""
    span = {}
    for x, y, net, stub_layer in stubs:
        yt = track_y[net]
        toward = 0.2 if yt > y else -0.2
        if stub_layer == "met2":
            box("met2", x - 0.16, y - toward, x + 0.16, yt + toward)
            square("via2", x, yt, 0.2)
        else:
            box("met4", x - 0.2, y - toward, x + 0.2, yt + toward)
            square("via3", x, yt, 0.2)
        low, high = span.get(net, (x, x))
        span[net] = (min(low, x), max(high, x))
    return span

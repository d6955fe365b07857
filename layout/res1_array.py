"""Resonator 1 capacitor array: common-centroid MIM units with a ring of dummies."""

import sys
from pathlib import Path

import klayout.db as db

REPOSITORY = Path(__file__).resolve().parent.parent
OUTPUT = REPOSITORY / "build" / "gds" / "res1_array.gds"

MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
CAPM = (89, 44)

# unit and pitch in um
UNIT = 6.0
BOTTOM_MARGIN = 0.14
PITCH = 8.0
VIA = 0.2
VIA_SPACE = 0.2
VIA_MARGIN = 1.0
STRAP = UNIT

# units per side, as in the generated netlist
GROUPS = {"cia": 30, "cib": 30, "c2a": 60, "c2b": 60, "in": 15, "da": 15}
ROWS, COLUMNS = 20, 21


def assignment():
    """Map every cell of the inner array to a (group, side) unit.

    Cells are taken in mirrored pairs about the centre, nearest the centre first.
    A pair holds two units of one group and side, so each of them is centred on the
    array, and the pair goes to whichever has the largest share still to place.
    The odd unit of the 15-unit feed-ins is placed beside the centre instead, p on
    one cell and n on its mirror.
    """
    cells = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
    centre = ((ROWS - 1) / 2, (COLUMNS - 1) / 2)
    half = [cell for cell in cells if cell < (ROWS - 1 - cell[0], COLUMNS - 1 - cell[1])]
    half.sort(key=lambda cell: ((cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2, cell))

    def mirror(cell):
        return (ROWS - 1 - cell[0], COLUMNS - 1 - cell[1])

    placed = {}
    remaining = {(group, side): count for group, count in GROUPS.items() for side in "pn"}
    odd = [group for group, count in GROUPS.items() if count % 2]
    for group, cell in zip(odd, half):
        placed[cell], placed[mirror(cell)] = (group, "p"), (group, "n")
        remaining[(group, "p")] -= 1
        remaining[(group, "n")] -= 1

    for cell in half[len(odd):]:
        unit = max(remaining, key=lambda key: (remaining[key] / GROUPS[key[0]], key))
        placed[cell] = placed[mirror(cell)] = unit
        remaining[unit] -= 2
    assert not any(remaining.values()), remaining
    return placed


def draw_via_block(cell, layers, x, y, width, height):
    """via3 grid inside (x, y, width, height)."""
    step = VIA + VIA_SPACE
    columns, rows = int((width + VIA_SPACE) / step), int((height + VIA_SPACE) / step)
    left = x + (width - columns * step + VIA_SPACE) / 2
    bottom = y + (height - rows * step + VIA_SPACE) / 2
    for i in range(columns):
        for j in range(rows):
            vx, vy = left + i * step, bottom + j * step
            cell.shapes(layers["via3"]).insert(db.DBox(vx, vy, vx + VIA, vy + VIA))


def draw_dummy_ring(cell, layers):
    """Join the dummies' bottom plates in met3 and their top plates in met4, both onto vss."""
    plate = UNIT + 2 * BOTTOM_MARGIN
    right, top = (COLUMNS + 1) * PITCH + plate, (ROWS + 1) * PITCH + plate
    for box in (
        db.DBox(0, 0, right, plate),
        db.DBox(0, top - plate, right, top),
        db.DBox(0, 0, plate, top),
        db.DBox(right - plate, 0, right, top),
    ):
        cell.shapes(layers["met3"]).insert(box)

    # met4 along the ring's centre line, with vias in the gaps between dummies
    half, middle = STRAP / 2, plate / 2
    for box in (
        db.DBox(middle - half, middle - half, right - middle + half, middle + half),
        db.DBox(middle - half, top - middle - half, right - middle + half, top - middle + half),
        db.DBox(middle - half, middle - half, middle + half, top - middle + half),
        db.DBox(right - middle - half, middle - half, right - middle + half, top - middle + half),
    ):
        cell.shapes(layers["met4"]).insert(box)
    gap = PITCH - plate
    for column in range(COLUMNS + 1):
        x = column * PITCH + plate + VIA_MARGIN / 2
        for y in (middle - half, top - middle - half):
            draw_via_block(cell, layers, x, y, gap - VIA_MARGIN, STRAP)
    cell.shapes(layers["met4_label"]).insert(db.DText("vss", db.DTrans(db.DPoint(middle, middle))))


def draw_unit(cell, layers, x, y, net):
    """One unit at lower-left (x, y): met3 bottom plate, capm top plate, via3 onto met4."""
    cell.shapes(layers["met3"]).insert(db.DBox(x, y, x + UNIT + 2 * BOTTOM_MARGIN, y + UNIT + 2 * BOTTOM_MARGIN))
    left, bottom = x + BOTTOM_MARGIN, y + BOTTOM_MARGIN
    cell.shapes(layers["capm"]).insert(db.DBox(left, bottom, left + UNIT, bottom + UNIT))
    cell.shapes(layers["met4"]).insert(db.DBox(left, bottom, left + UNIT, bottom + UNIT))
    inner = UNIT - 2 * VIA_MARGIN
    draw_via_block(cell, layers, left + VIA_MARGIN, bottom + VIA_MARGIN, inner, inner)
    if net:
        centre = db.DPoint(left + UNIT / 2, bottom + UNIT / 2)
        cell.shapes(layers["met4_label"]).insert(db.DText(net, db.DTrans(centre)))


def main() -> int:
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("res1_array")
    layers = {
        "met3": layout.layer(*MET3),
        "met3_label": layout.layer(*MET3_LABEL),
        "via3": layout.layer(*VIA3),
        "met4": layout.layer(*MET4),
        "met4_label": layout.layer(*MET4_LABEL),
        "capm": layout.layer(*CAPM),
    }

    # inner array inside one ring of dummies
    placed = assignment()
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            x, y = (column + 1) * PITCH, (row + 1) * PITCH
            if (row, column) in placed:
                group, side = placed[(row, column)]
                draw_unit(top, layers, x, y, f"{group}_t_{side}")
            else:
                draw_unit(top, layers, x, y, None)
    draw_dummy_ring(top, layers)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    counts = {}
    for group, side in placed.values():
        counts[f"{group}_{side}"] = counts.get(f"{group}_{side}", 0) + 1
    print(" ".join(f"{name}={count}" for name, count in sorted(counts.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())

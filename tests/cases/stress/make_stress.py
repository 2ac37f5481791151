# Stress test layout

import sys

import klayout.db as db

CELL = "stress_cases"
DIFF = (65, 20)
POLY = (66, 20)
LENGTH = 0.15
OVERHANG = 0.13


def um(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return db.Box(um(x0), um(y0), um(x1), um(y1))


def gate(x0, y0, width):
    """Vertical poly stripe over a diffusion from y0 to y0 + width, left edge at x0."""
    return box(x0, y0 - OVERHANG, x0 + LENGTH, y0 + width + OVERHANG)


def write(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    diff = top.shapes(layout.layer(*DIFF))
    poly = top.shapes(layout.layer(*POLY))

    # lone: diffusion 0 to 0.68, gate 0.265 to 0.415
    diff.insert(box(0.0, 0.0, 0.68, 0.42))
    poly.insert(gate(0.265, 0.0, 0.42))

    # pair: diffusion 2.0 to 3.11, gates at 2.265 and 2.695
    diff.insert(box(2.0, 0.0, 3.11, 0.42))
    poly.insert(gate(2.265, 0.0, 0.42))
    poly.insert(gate(2.695, 0.0, 0.42))

    # stepped: 0.42 of the width sees 2.0 um to the right, the other 0.23 sees 0.25 um
    diff.insert(db.Polygon([
        db.Point(um(5.0), um(0.0)), db.Point(um(7.415), um(0.0)), db.Point(um(7.415), um(0.42)),
        db.Point(um(5.665), um(0.42)), db.Point(um(5.665), um(0.65)), db.Point(um(5.0), um(0.65)),
    ]))
    poly.insert(gate(5.265, 0.0, 0.65))

    # turned: diffusion 9.0 to 9.5 wide and 0.0 to 1.0 high, horizontal poly at y 0.3 to 0.45
    diff.insert(box(9.0, 0.0, 9.5, 1.0))
    poly.insert(box(9.0 - OVERHANG, 0.3, 9.5 + OVERHANG, 0.45))

    layout.write(str(path))
    return path


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_stress.py OUT.gds")
    print(f"make_stress: {write(sys.argv[1])}")

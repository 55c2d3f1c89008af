import argparse
import os
import sys

import klayout.db as db

# two rows that share the VDD rail: the lower row in N or FN, the row above flipped about the
# rail in FS or S; mirrored cells keep their lower-left corner on the site grid
ORIENTATIONS = {
    "N": db.Trans.R0,
    "FN": db.Trans.M90,
    "FS": db.Trans.M0,
    "S": db.Trans.R180,
}
FLIPPED = {"N": "FS", "FN": "S"}


def fail(message):
    sys.exit(f"abut.py: {message}")


def place(top, cell, frame, x, y, orientation):
    corner = db.Box(frame).transformed(db.Trans(ORIENTATIONS[orientation], 0, 0))
    shift = db.Trans(ORIENTATIONS[orientation], x - corner.left, y - corner.bottom)
    top.insert(db.CellInstArray(cell.cell_index(), shift))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True, help="folder of the cells' GDS files")
    parser.add_argument("--site", type=float, required=True)
    parser.add_argument("--row", type=float, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    site = round(arguments.site / layout.dbu)
    row = round(arguments.row / layout.dbu)
    boundary = layout.layer(189, 4)
    frames = {}
    for name in arguments.cells:
        path = os.path.join(arguments.gds, name + ".gds")
        if not os.path.isfile(path):
            fail(f"{path} is missing")
        layout.read(path)
        cell = layout.cell(name)
        if cell is None:
            fail(f"{path} holds no cell {name}")
        frame = cell.bbox_per_layer(boundary)
        if frame.empty():
            fail(f"{name} has no PR boundary (189/4)")
        frames[name] = frame

    # every ordered pair in every mirror, as a two-row block with a gap of two sites to the next
    top = layout.create_cell("crow8_abutment")
    widest = max(frame.width() for frame in frames.values())
    per_line = 16
    count = 0
    for first in arguments.cells:
        for second in arguments.cells:
            for first_orientation in ("N", "FN"):
                for second_orientation in ("N", "FN"):
                    x = (count % per_line) * (2 * widest + 2 * site)
                    y = (count // per_line) * 3 * row
                    left, right = frames[first], frames[second]
                    place(top, layout.cell(first), left, x, y, first_orientation)
                    place(top, layout.cell(second), right, x + left.width(), y, second_orientation)
                    place(top, layout.cell(second), right, x, y + row, FLIPPED[second_orientation])
                    place(top, layout.cell(first), left, x + right.width(), y + row, FLIPPED[first_orientation])
                    count += 1

    layout.write(arguments.out)
    print(f"abut.py: {arguments.out}: {count} blocks of two rows, {4 * count} cells, "
          f"{top.bbox().width() * layout.dbu:.2f} x {top.bbox().height() * layout.dbu:.2f} um")


main()

import argparse
import os
import sys

import klayout.db as db

layers = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "boundary": (189, 4),
}

# place CELL X Y ORIENTATION puts the cell's origin at X Y; mx is the older name of FS
ORIENTATIONS = {
    "N": db.DTrans.R0,
    "FS": db.DTrans.M0,
    "mx": db.DTrans.M0,
    "FN": db.DTrans.M90,
    "S": db.DTrans.R180,
    "R90": db.DTrans.R90,
}


def fail(path, number, message):
    sys.exit(f"layout.py: {path}:{number}: {message}")


def build(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    name = os.path.splitext(os.path.basename(path))[0]
    current = None

    with open(path) as source:
        lines = source.read().splitlines()

    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]

        if keyword == "cell":
            if len(words) != 2:
                fail(path, number, "expected cell NAME")
            current = layout.create_cell(words[1])
            continue

        if current is None:
            current = layout.create_cell(name)

        if keyword == "place":
            if len(words) not in (4, 5) or (len(words) == 5 and words[4] not in ORIENTATIONS):
                fail(path, number, f"expected place CELL X Y ?{'|'.join(ORIENTATIONS)}?")
            child = layout.cell(words[1])
            if child is None:
                library = os.path.join(cells, words[1] + ".gds")
                if not os.path.isfile(library):
                    fail(path, number, f"{library} is missing, run make gds")
                layout.read(library)
                child = layout.cell(words[1])
            rotation = ORIENTATIONS[words[4] if len(words) == 5 else "N"]
            placement = db.DTrans(rotation, float(words[2]), float(words[3]))
            current.insert(db.DCellInstArray(child.cell_index(), placement))
        elif keyword == "label":
            if len(words) != 4:
                fail(path, number, "expected label NAME X Y")
            index = layout.layer(8, 25)
            current.shapes(index).insert(db.DText(words[1], float(words[2]), float(words[3])))
        elif keyword in layers:
            if len(words) != 5:
                fail(path, number, f"expected {keyword} X1 Y1 X2 Y2")
            index = layout.layer(*layers[keyword])
            current.shapes(index).insert(db.DBox(*map(float, words[1:])))
        else:
            fail(path, number, f"unknown keyword {keyword}")

    return layout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", default=".")
    parser.add_argument("--out", required=True)
    parser.add_argument("cases", nargs="+")
    arguments = parser.parse_args()

    os.makedirs(arguments.out, exist_ok=True)
    for path in arguments.cases:
        layout = build(path, arguments.cells)
        name = os.path.splitext(os.path.basename(path))[0]
        layout.write(os.path.join(arguments.out, name + ".gds"))


main()

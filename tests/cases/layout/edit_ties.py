#!/usr/bin/env python3
import argparse
import sys

import klayout.db as db

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "ThickGateOx": (44, 0),
    "prBnd": (189, 4),
}

LABEL_LAYERS = ((8, 25), (8, 2), (10, 25), (10, 2), (30, 25), (30, 2))


class EditError(Exception):
    pass


def box(layout, numbers):
    x0, y0, x1, y1 = (float(number) for number in numbers)
    return db.Region(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu))


def layer_region(layout, cell, name):
    if name not in LAYERS:
        raise EditError(f"unknown layer {name}")
    index = layout.layer(*LAYERS[name])
    return index, db.Region(cell.shapes(index))


def replace(cell, index, region):
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


# EDITS
def cut(layout, cell, names, window):
    for name in names.split(","):
        index, region = layer_region(layout, cell, name)
        if (region & window).is_empty():
            raise EditError(f"cut: no {name} in the window")
        replace(cell, index, region - window)


def move(layout, cell, names, step, window):
    shift = db.DVector(0, float(step)).to_itype(layout.dbu)
    for name in names.split(","):
        index, region = layer_region(layout, cell, name)
        inside = region.inside(window)
        if inside.is_empty():
            raise EditError(f"move: no {name} wholly in the window")
        replace(cell, index, (region - inside) + inside.moved(shift))


def add(layout, cell, name, window):
    index, region = layer_region(layout, cell, name)
    replace(cell, index, region + window)


def relabel(layout, cell, old, new, height=None):
    changed = 0
    for spec in LABEL_LAYERS:
        index = layout.find_layer(db.LayerInfo(*spec))
        if index is None:
            continue
        for shape in list(cell.shapes(index).each()):
            if not shape.is_text() or shape.text_string != old:
                continue
            if height is not None and abs(shape.text_dpos.y - float(height)) > layout.dbu / 2:
                continue
            if new == "-":
                cell.shapes(index).erase(shape)
            else:
                shape.text_string = new
            changed += 1
    if changed == 0:
        raise EditError(f"relabel: no label {old}" + ("" if height is None else f" at y {height}"))


# MAIN
def main():
    parser = argparse.ArgumentParser(prog="edit_ties.py")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--cut", nargs=5, action="append", default=[], metavar=("LAYERS", "X0", "Y0", "X1", "Y1"))
    parser.add_argument("--move", nargs=6, action="append", default=[], metavar=("LAYERS", "DY", "X0", "Y0", "X1", "Y1"))
    parser.add_argument("--add", nargs=5, action="append", default=[], metavar=("LAYER", "X0", "Y0", "X1", "Y1"))
    parser.add_argument("--relabel", nargs=2, action="append", default=[], metavar=("OLD", "NEW"))
    parser.add_argument("--relabel-at", nargs=3, action="append", default=[], metavar=("OLD", "NEW", "Y"))
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.source)
    cell = layout.top_cell()
    try:
        for names, *window in arguments.cut:
            cut(layout, cell, names, box(layout, window))
        for names, step, *window in arguments.move:
            move(layout, cell, names, step, box(layout, window))
        for name, *window in arguments.add:
            add(layout, cell, name, box(layout, window))
        for old, new in arguments.relabel:
            relabel(layout, cell, old, new)
        for old, new, height in arguments.relabel_at:
            relabel(layout, cell, old, new, height)
    except EditError as error:
        sys.stderr.write(f"edit_ties: error: {error}\n")
        return 1
    layout.write(arguments.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())

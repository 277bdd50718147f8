#!/usr/bin/env python3
import argparse
import math
import os
import sys
from decimal import ROUND_FLOOR, Decimal

try:
    import klayout.db  # noqa: F401
except ImportError:
    sys.stderr.write("rail_band: error: the klayout module cannot be imported by "
                     f"{sys.executable}; run this script with $PYTHON_EXE\n")
    sys.exit(1)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_reading import (  # noqa: E402
    METAL2, METAL3, METAL4, METAL5, MeasureError, cell_boundary, check_netlist, find_top_cell,
    flat_region, read_layout)

# RAILS
HEIGHT = 7.56
RAILS = (("VSS", 0.0), ("VDD", 3.78), ("VSS", 7.56))
RAIL_HALF = 0.22
SUPPLIES = ("VDD", "VDDH", "VSS")

# METALS
METALS = {"Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5}
PIN_DATATYPE = 2  # Magic writes pin boxes here, and its text on datatype 25 carries no metal
SPACING = 0.21  # Mn.b
WIDE_SPACING = 0.24  # Mn.e
WIDE = 0.39
WIDE_RUN = 1.0

DECIMALS = 4


# PADS
def to_units(word, dbu):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(word)
    return round(value / dbu)


def read_pads(path, dbu):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rails = {to_units(centre, dbu): name for name, centre in RAILS}

    pads = {}
    with open(path, errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            where = f"{path} line {number}"
            if len(words) != 6:
                raise MeasureError(f"{where}: expected rail, centre, layer, bottom, top and width, "
                                   f"found {len(words)} fields")
            name, layer = words[0], words[2]
            try:
                centre, bottom, top, width = (to_units(word, dbu) for word in words[1:2] + words[3:])
            except ValueError:
                raise MeasureError(f"{where}: centre, bottom, top and width must be numbers")
            if rails.get(centre) != name:
                raise MeasureError(f"{where}: no {name} rail at y = {words[1]} um")
            if layer not in METALS:
                raise MeasureError(f"{where}: unknown layer {layer}")
            if bottom > top:
                raise MeasureError(f"{where}: pad bottom {words[3]} um is above its top {words[4]} um")
            if (centre, layer) in pads:
                raise MeasureError(f"{where}: a second {layer} pad on the {name} rail at y = {words[1]} um")
            # A pad wider than 0.39 um both ways, longer than 1.0 um along
            # the rail, takes Mn.e from any shape that may run beside it.
            wide = min(top - bottom, width) > to_units(WIDE, dbu) and width > to_units(WIDE_RUN, dbu)
            pads[(centre, layer)] = (bottom, top, to_units(WIDE_SPACING if wide else SPACING, dbu))

    missing = [f"{layer} on the {name} rail at y = {centre:.3f} um"
               for name, centre in RAILS for layer in METALS if (to_units(centre, dbu), layer) not in pads]
    if missing:
        raise MeasureError(f"{path}: no pad for {', '.join(missing)}")
    return pads


# KEEP-OUTS
def keep_outs(pads, boundary, dbu):
    half = to_units(RAIL_HALF, dbu)
    height = boundary.height()
    zones = []
    for orientation in ("as drawn", "with the cell flipped"):
        for name, value in RAILS:
            centre = to_units(value, dbu)
            for layer in METALS:
                spans = [(centre - half, centre + half, to_units(SPACING, dbu)), pads[(centre, layer)]]
                if orientation != "as drawn":
                    spans = [(height - top, height - bottom, spacing) for bottom, top, spacing in spans]
                spans = [(boundary.bottom + bottom, boundary.bottom + top, spacing) for bottom, top, spacing in spans]
                zones.append((layer, name, value, orientation, spans))
    return zones


def margin_to(low, high, spans):
    return min((max(0, bottom - high, low - top) - spacing, spacing) for bottom, top, spacing in spans)


# MAIN
def measure(arguments):
    layout = read_layout(arguments.gds)
    cell = find_top_cell(layout, arguments.cell)
    boundary = cell_boundary(layout, cell)
    dbu = layout.dbu
    if boundary.height() != to_units(HEIGHT, dbu):
        raise MeasureError(f"cell {cell.name} is {boundary.height() * dbu:.3f} um high, not {HEIGHT:.3f} um")
    zones = keep_outs(read_pads(arguments.pads, dbu), boundary, dbu)
    if arguments.netlist is not None:
        check_netlist(arguments.netlist, cell.name, SUPPLIES)

    least = None
    offenders = []
    for layer, spec in METALS.items():
        metal = flat_region(layout, cell, spec) + flat_region(layout, cell, (spec[0], PIN_DATATYPE))
        shapes = sorted((polygon.bbox() for polygon in metal.merged().each()),
                        key=lambda box: (box.bottom, box.left, box.top, box.right))
        for box in shapes:
            worst = None
            for zone_layer, name, centre, orientation, spans in zones:
                if zone_layer != layer:
                    continue
                margin, spacing = margin_to(box.bottom, box.top, spans)
                if worst is None or margin < worst[0]:
                    worst = (margin, name, centre, orientation, spacing)
            if least is None or worst[0] < least:
                least = worst[0]
            if worst[0] < 0:
                offenders.append((layer, box.to_dtype(dbu)) + worst)
    if least is None:
        raise MeasureError(f"cell {cell.name} has no Metal2 to Metal5 shape")

    # Round down, so a margin just short of zero never prints as zero.
    margin = (Decimal(least) * Decimal(repr(dbu))).quantize(Decimal(1).scaleb(-DECIMALS), ROUND_FLOOR)
    lines = [f"shapes_in_band = {len(offenders)}", f"least_margin_um = {margin}"]
    notes = [f"{layer} shape ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um "
             f"is {(worst + spacing) * dbu:.3f} um from the {name} rail at y = {centre:.3f} um {orientation}, "
             f"{spacing * dbu:.3f} um needed"
             for layer, box, worst, name, centre, orientation, spacing in offenders]
    return lines, notes


def main():
    parser = argparse.ArgumentParser(prog="rail_band.py")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--pads", required=True)
    parser.add_argument("--netlist")
    arguments = parser.parse_args()

    try:
        lines, notes = measure(arguments)
    except MeasureError as error:
        sys.stderr.write(f"rail_band: error: {error}\n")
        return 1
    print("\n".join(lines))
    for note in notes:
        sys.stderr.write(f"rail_band: {note}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

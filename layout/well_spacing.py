#!/usr/bin/env python3
import argparse
import os
import sys
from fractions import Fraction
from math import isqrt

try:
    import klayout.db as db
except ImportError:
    sys.stderr.write("well_spacing: error: the klayout module cannot be imported by "
                     f"{sys.executable}; run this script with $PYTHON_EXE\n")
    sys.exit(1)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_reading import (  # noqa: E402
    ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2, MeasureError,
    cell_boundary, check_netlist, find_top_cell, flat_region, net_labels, read_layout, register_labels)

# NEIGHBOUR WELLS
NEIGHBOUR_REACH = 0.24
KIT_BAND_BOTTOM = 1.75
KIT_BAND_TOP = 5.81
ROW_BAND_GAP = 1.75
OUTER_MARGIN = 100.0

DECIMALS = 4


# NETS OF THE WELLS
def wells_by_net(layout, cell):
    # The p+ source and drain of a PMOS sit in the same well but are left out, so only N+ ties join it.
    nwell = flat_region(layout, cell, NWELL)
    tie = (flat_region(layout, cell, ACTIV) & nwell) - flat_region(layout, cell, PSD) \
        - flat_region(layout, cell, GATPOLY)
    metals = {spec: flat_region(layout, cell, spec) for spec in (METAL1, METAL2, METAL3)}

    stack = [nwell, tie, flat_region(layout, cell, CONT), metals[METAL1], flat_region(layout, cell, VIA1),
             metals[METAL2], flat_region(layout, cell, VIA2), metals[METAL3]]
    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    for number, region in enumerate(stack):
        extractor.register(region, f"stack{number}")
        extractor.connect(region)
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)

    labels = register_labels(extractor, layout, cell, metals)

    extractor.extract_netlist()

    pieces = []
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            wells = extractor.polygons_of_net(net, extractor.layer_index(nwell), True)
            if wells.is_empty():
                continue
            names = net_labels(extractor, net, labels)
            for polygon in wells.merged().each():
                pieces.append((polygon, names))
    return pieces


def classify(pieces, low_net, high_net, dbu):
    low = db.Region()
    high = db.Region()
    problems = []
    for polygon, names in pieces:
        place = polygon.bbox().to_dtype(dbu)
        where = f"NWell piece at ({place.left:.3f}, {place.bottom:.3f}) to ({place.right:.3f}, {place.top:.3f}) um"
        if not names:
            problems.append(f"{where} is tied to no labelled net")
        elif len(names) > 1:
            problems.append(f"{where} is tied to several labelled nets ({', '.join(sorted(names))})")
        elif low_net in names:
            low.insert(polygon)
        elif high_net in names:
            high.insert(polygon)
        else:
            problems.append(f"{where} is tied to {next(iter(names))}, which is neither {low_net} nor {high_net}")
    if problems:
        raise MeasureError("; ".join(problems))
    if high.is_empty():
        raise MeasureError(f"no NWell is tied to {high_net}")
    return low.merged(), high.merged()


# NEIGHBOURS AND ROWS
def neighbour_wells(layout, cell, boundary):
    dbu = layout.dbu
    outer = (cell.bbox() + boundary).enlarged(int(round(OUTER_MARGIN / dbu)))
    reach = int(round(NEIGHBOUR_REACH / dbu))
    band_bottom = boundary.bottom + int(round(KIT_BAND_BOTTOM / dbu))
    band_top = boundary.bottom + int(round(KIT_BAND_TOP / dbu))
    gap = int(round(ROW_BAND_GAP / dbu))

    # Unbounded wells are cut at a margin outside everything drawn, which leaves every nearest point unchanged.
    rows = db.Region()
    rows.insert(db.Box(outer.left, outer.bottom, outer.right, boundary.bottom - gap))
    rows.insert(db.Box(outer.left, boundary.top + gap, outer.right, outer.top))
    return {
        "left": db.Region(db.Box(outer.left, band_bottom, boundary.left + reach, band_top)),
        "right": db.Region(db.Box(boundary.right - reach, band_bottom, outer.right, band_top)),
        "rows": rows,
    }


# DISTANCE
def point_segment_squared(point, edge):
    px, py = point.x, point.y
    ax, ay, bx, by = edge.x1, edge.y1, edge.x2, edge.y2
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    along = (px - ax) * dx + (py - ay) * dy
    if length == 0 or along <= 0:
        return Fraction((px - ax) ** 2 + (py - ay) ** 2)
    if along >= length:
        return Fraction((px - bx) ** 2 + (py - by) ** 2)
    cross = (px - ax) * dy - (py - ay) * dx
    return Fraction(cross * cross, length)


def squared_spacing(first, second):
    if not (first & second).is_empty():
        return Fraction(0)

    # Two edges that do not cross are nearest at an end point of one of them.
    best = None
    for one in first.each():
        for two in second.each():
            for edge in one.each_edge():
                for other in two.each_edge():
                    for value in (point_segment_squared(edge.p1, other), point_segment_squared(edge.p2, other),
                                  point_segment_squared(other.p1, edge), point_segment_squared(other.p2, edge)):
                        if best is None or value < best:
                            best = value
    return best


def format_um(squared, dbu):
    # Truncate rather than round, so a spacing just short of a limit never prints as the limit.
    scale = 10 ** DECIMALS
    exact = squared * Fraction(repr(dbu)) ** 2 * scale * scale
    units = isqrt(exact.numerator // exact.denominator)
    return f"{units // scale}.{units % scale:0{DECIMALS}d}"


# MAIN
def measure(arguments):
    layout = read_layout(arguments.gds)
    cell = find_top_cell(layout, arguments.cell)
    boundary = cell_boundary(layout, cell)
    low, high = classify(wells_by_net(layout, cell), arguments.low_net, arguments.high_net, layout.dbu)

    kinds = {}
    if not low.is_empty():
        kinds["own"] = low
    kinds.update(neighbour_wells(layout, cell, boundary))

    spacings = {kind: squared_spacing(high, wells) for kind, wells in kinds.items()}
    lines = [f"well_spacing_um = {format_um(min(spacings.values()), layout.dbu)}"]
    lines += [f"well_spacing_{kind}_um = {format_um(value, layout.dbu)}" for kind, value in spacings.items()]
    return lines


def main():
    parser = argparse.ArgumentParser(prog="well_spacing.py")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--low-net", default="VDD")
    parser.add_argument("--high-net", default="VDDH")
    parser.add_argument("--netlist")
    arguments = parser.parse_args()
    if arguments.low_net == arguments.high_net:
        parser.error("--low-net and --high-net must differ")

    try:
        lines = measure(arguments)
        if arguments.netlist is not None:
            cell = arguments.cell or os.path.splitext(os.path.basename(arguments.gds))[0]
            check_netlist(arguments.netlist, cell, [arguments.low_net, arguments.high_net])
    except MeasureError as error:
        sys.stderr.write(f"well_spacing: error: {error}\n")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

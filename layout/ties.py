#!/usr/bin/env python3
import argparse
import os
import sys

try:
    import klayout.db as db
except ImportError:
    sys.stderr.write("ties: error: the klayout module cannot be imported by "
                     f"{sys.executable}; run this script with $PYTHON_EXE\n")
    sys.exit(1)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_reading import (  # noqa: E402
    ACTIV, CONT, GATPOLY, LABEL_DATATYPES, METAL1, METAL2, METAL3, NWELL, PSD, THICKGATEOX, VIA1,
    VIA2, MeasureError, cell_boundary, find_top_cell, flat_region, net_labels, own_texts,
    read_layout, register_labels)

# NETS
GROUND = "VSS"
LOW_SUPPLY = "VDD"
HIGH_SUPPLY = "VDDH"

# A rail's tie is one whose contacts lie wholly within the rail's Metal1, 0.22 um either side of its centre.
RAIL_HALF = 0.22


# TIES BY NET
def contacted_ties(layout, cell):
    nwell = flat_region(layout, cell, NWELL)
    diffusion = flat_region(layout, cell, ACTIV) - flat_region(layout, cell, GATPOLY)
    psd = flat_region(layout, cell, PSD)
    substrate = (diffusion & psd) - nwell
    well = (diffusion & nwell) - psd
    contact = flat_region(layout, cell, CONT)
    metals = {spec: flat_region(layout, cell, spec) for spec in (METAL1, METAL2, METAL3)}

    # The substrate is left out of the connectivity, so one rail's tie never reaches VSS through the other's.
    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    stack = [contact, metals[METAL1], flat_region(layout, cell, VIA1), metals[METAL2],
             flat_region(layout, cell, VIA2), metals[METAL3]]
    for number, region in enumerate([substrate, well] + stack):
        extractor.register(region, f"layer{number}")
        extractor.connect(region)
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
    extractor.connect(substrate, contact)
    extractor.connect(well, contact)

    labels = register_labels(extractor, layout, cell, metals)

    extractor.extract_netlist()

    ties = {"substrate": [], "well": []}
    for circuit in extractor.netlist().each_circuit():
        for net in circuit.each_net():
            contacts = extractor.polygons_of_net(net, extractor.layer_index(contact), True)
            names = net_labels(extractor, net, labels)
            for kind, region in (("substrate", substrate), ("well", well)):
                pieces = extractor.polygons_of_net(net, extractor.layer_index(region), True)
                if pieces.is_empty():
                    continue
                landed = contacts.interacting(pieces)
                if not landed.is_empty():
                    ties[kind].append((pieces, landed, names))
    return ties, nwell, flat_region(layout, cell, THICKGATEOX)


def label_names(layout, cell):
    names = set()
    for spec in (METAL1, METAL2, METAL3):
        for datatype in LABEL_DATATYPES:
            names.update(text.string for text in own_texts(layout, cell, (spec[0], datatype)).each())
    return names


def net_of(names):
    return ",".join(sorted(names)) if names else "unlabelled"


def verdict(found):
    return ",".join(sorted(found)) or "none"


# RAILS
def rail_ties(ties, boundary, dbu):
    half = int(round(RAIL_HALF / dbu))
    findings = []
    for name, where, y in (("bottom_rail", "bottom", boundary.bottom), ("top_rail", "top", boundary.top)):
        band = db.Region(db.Box(boundary.left, y - half, boundary.right, y + half))
        found = set()
        for _, landed, names in ties["substrate"]:
            if not landed.inside(band).is_empty():
                found.add(net_of(names))
        tie = f"substrate tie under the {where} {GROUND} rail (y = {y * dbu:.3f} um)"
        findings.append((name, found, GROUND, tie))
    return findings


# WELLS
def well_ties(ties, nwell, oxide, dbu):
    pieces = {"band": [], "island": []}
    for polygon in nwell.merged().each():
        kind = "island" if not oxide.interacting(db.Region(polygon)).is_empty() else "band"
        pieces[kind].append(polygon)

    findings = []
    for kind, expected, title in (("band", LOW_SUPPLY, "1.2 V band"), ("island", HIGH_SUPPLY, "3.3 V island")):
        wells = sorted(pieces[kind], key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        if not wells:
            findings.append((kind, set(), expected, f"NWell tie in a {title} (no such NWell in the cell)"))
        for number, polygon in enumerate(wells, 1):
            name = kind if len(wells) == 1 else f"{kind}_{number}"
            region = db.Region(polygon)
            found = {net_of(names) for tie, _, names in ties["well"] if not tie.interacting(region).is_empty()}
            box = polygon.bbox().to_dtype(dbu)
            tie = f"NWell tie in the {title} (NWell at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um)"
            findings.append((name, found, expected, tie))
    return findings


# MAIN
def measure(arguments):
    layout = read_layout(arguments.gds)
    cell = find_top_cell(layout, arguments.cell)
    boundary = cell_boundary(layout, cell)
    ties, nwell, oxide = contacted_ties(layout, cell)

    findings = rail_ties(ties, boundary, layout.dbu) + well_ties(ties, nwell, oxide, layout.dbu)
    lines = [f"tie_{name} = {verdict(found)}" for name, found, _, _ in findings]

    problems = []
    present = label_names(layout, cell)
    for net in (GROUND, LOW_SUPPLY, HIGH_SUPPLY):
        if net not in present:
            problems.append(f"cell {cell.name} has no {net} label")
    for name, found, expected, tie in findings:
        if not found:
            problems.append(f"{name} missing: no contacted {tie}")
        elif found != {expected}:
            nets = " and ".join(sorted(net.replace(",", " and ") for net in found)).replace("unlabelled", "an unlabelled net")
            problems.append(f"{name} on the wrong net: the {tie} reaches {nets}, not {expected} alone")
    return lines, problems


def main():
    parser = argparse.ArgumentParser(prog="ties.py")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args()

    try:
        lines, problems = measure(arguments)
    except MeasureError as error:
        sys.stderr.write(f"ties: error: {error}\n")
        return 1
    print("\n".join(lines))
    for problem in problems:
        sys.stderr.write(f"ties: error: {problem}\n")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

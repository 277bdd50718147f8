import os

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
PRBND = (189, 4)

LABEL_DATATYPES = (25, 2)  # text and pin

GDS_HEADER = b"\x00\x06\x00\x02"


class MeasureError(Exception):
    pass


# INPUT
def read_layout(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})")
    if head != GDS_HEADER:
        raise MeasureError(f"{path}: not a GDS stream (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")
    return layout


def check_netlist(path, cell, nets):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as stream:
        text = stream.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            missing = [net for net in nets if net not in ports]
            if missing:
                raise MeasureError(f"{path}: subcircuit {cell} has no port {', '.join(missing)}")
            return
    raise MeasureError(f"{path}: no subcircuit {cell}")


def find_top_cell(layout, name):
    if name is not None:
        if not layout.has_cell(name):
            raise MeasureError(f"cell {name} not found in the layout")
        return layout.cell(name)

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise MeasureError(f"expected one top cell, found {len(tops)} ({names}); name it with --cell")
    return tops[0]


def flat_region(layout, cell, spec):
    index = layout.find_layer(db.LayerInfo(*spec))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def own_texts(layout, cell, spec):
    index = layout.find_layer(db.LayerInfo(*spec))
    if index is None:
        return db.Texts()
    shapes = cell.begin_shapes_rec(index)
    shapes.max_depth = 0
    return db.Texts(shapes)


def cell_boundary(layout, cell):
    index = layout.find_layer(db.LayerInfo(*PRBND))
    boundary = db.Box()
    if index is not None:
        for shape in cell.shapes(index).each():
            boundary += shape.bbox()
    if boundary.empty():
        raise MeasureError(f"cell {cell.name} has no prBnd shape on {PRBND[0]}/{PRBND[1]}")
    return boundary


# LABELS
# Labels are read from the measured cell alone, because the kit's device generators label
# their own terminals (D, S, G) inside every device cell.
def register_labels(extractor, layout, cell, metals):
    labels = []
    for spec, metal in metals.items():
        for datatype in LABEL_DATATYPES:
            texts = own_texts(layout, cell, (spec[0], datatype))
            extractor.register(texts, f"label{spec[0]}_{datatype}")
            extractor.connect(metal, texts)
            labels.append(texts)
    return labels


def net_labels(extractor, net, labels):
    names = set()
    for texts in labels:
        found = extractor.texts_of_net(net, extractor.layer_index(texts), True)
        names.update(text.string for text in found.each())
    return names

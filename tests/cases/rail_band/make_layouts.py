#!/usr/bin/env python3
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from gds_cases import write_cases  # noqa: E402

# LAYERS
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
PRBND = (189, 4)

# TEMPLATE
WIDTH = 2.40
HEIGHT = 7.56
RAIL_CENTRES = (0.0, 3.78, 7.56)
RAIL_HALF = 0.22
LEFT = 0.50
RIGHT = 1.90
SHAPE_HEIGHT = 0.50


class Drawing:
    def __init__(self, name, height=HEIGHT):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.box(PRBND, 0, 0, WIDTH, height)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def above(self, layer, bottom):
        self.box(layer, LEFT, bottom, RIGHT, bottom + SHAPE_HEIGHT)

    def below(self, layer, top):
        self.box(layer, LEFT, top - SHAPE_HEIGHT, RIGHT, top)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.top.name + ".gds"))


def cell(name):
    # Metal1 rails, and a Metal3 VDDH bar 1.28 um clear of the VSS band
    drawing = Drawing(name)
    for centre in RAIL_CENTRES:
        drawing.box(METAL1, 0, centre - RAIL_HALF, WIDTH, centre + RAIL_HALF)
    drawing.box(METAL3, LEFT, 1.50, RIGHT, 2.00)
    return drawing


# CASES
def above(name, layer, bottom):
    drawing = cell(name)
    drawing.above(layer, bottom)
    return drawing


def below(name, layer, top):
    drawing = cell(name)
    drawing.below(layer, top)
    return drawing


def two_shapes(name, *bottoms):
    drawing = cell(name)
    for bottom in bottoms:
        drawing.above(METAL2, bottom)
    return drawing


def metal1_in_band():
    drawing = cell("metal1_in_band")
    drawing.box(METAL1, LEFT, 3.40, RIGHT, 4.20)
    return drawing


def two_rails():
    drawing = cell("two_rails")
    drawing.box(METAL2, LEFT, 0.40, 0.90, 3.40)
    return drawing


def short_cell():
    drawing = Drawing("short_cell", 3.78)
    drawing.box(METAL3, LEFT, 1.50, RIGHT, 2.00)
    return drawing


def no_metal():
    drawing = Drawing("no_metal")
    drawing.box(METAL1, 0, -RAIL_HALF, WIDTH, RAIL_HALF)
    return drawing


def no_prbnd():
    drawing = cell("no_prbnd")
    drawing.top.shapes(drawing.layout.layer(*PRBND)).clear()
    return drawing


def cases():
    return [
        above("vss_bottom_inside", METAL2, 0.429),
        above("vss_bottom_outside", METAL2, 0.430),
        above("vdd_inside", METAL2, 4.209),
        above("vdd_outside", METAL2, 4.210),
        below("vss_top_inside", METAL2, 7.131),
        below("vss_top_outside", METAL2, 7.130),
        above("pad_inside", METAL2, 4.489),
        above("pad_outside", METAL2, 4.490),
        below("flipped_only", METAL2, 3.071),
        above("metal3_inside", METAL3, 4.209),
        above("metal4_inside", METAL4, 4.209),
        above("metal5_inside", METAL5, 4.589),
        above("metal5_above_pad", METAL5, 4.300),
        above("metal5_wide_inside", METAL5, 4.329),
        above("metal5_wide_outside", METAL5, 4.330),
        above("pin_inside", METAL2_PIN, 4.209),
        metal1_in_band(),
        two_rails(),
        two_shapes("least_first", 0.400, 4.200),
        two_shapes("least_last", 0.420, 4.180),
        short_cell(),
        no_metal(),
        no_prbnd(),
    ]


if __name__ == "__main__":
    write_cases(cases, "vdd_inside")

#!/usr/bin/env python3
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from gds_cases import write_cases  # noqa: E402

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
PRBND = (189, 4)

METAL1_TEXT = (8, 25)
METAL1_PIN = (8, 2)
METAL2_TEXT = (10, 25)
METAL3_PIN = (30, 2)

# TEMPLATE
WIDTH = 8.64
HEIGHT = 7.56
BAND_BOTTOM = 1.75
BAND_TOP = 5.81
BAND_RIGHT = 1.23
ISLAND_BOTTOM = 2.06
ISLAND_TOP = 5.50


class Drawing:
    def __init__(self, name, dbu=0.001):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell(name)

    def subcell(self, name, x, y):
        cell = self.layout.create_cell(name)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.DText(text, x, y))

    def boundary(self):
        self.box(PRBND, 0, 0, WIDTH, HEIGHT)

    def tie(self, x, y, net, label_layer, cell=None):
        self.box(ACTIV, x - 0.15, y - 0.15, x + 0.15, y + 0.15, cell)
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08, cell)
        self.box(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15, cell)
        self.riser(x, y, label_layer[0], cell)
        self.label(label_layer, net, x, y, cell)

    def riser(self, x, y, metal, cell=None):
        if metal in (METAL2[0], METAL3[0]):
            self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095, cell)
            self.box(METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15, cell)
        if metal == METAL3[0]:
            self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095, cell)
            self.box(METAL3, x - 0.15, y - 0.15, x + 0.15, y + 0.15, cell)

    def well(self, x1, y1, x2, y2, net, label_layer, cell=None):
        self.box(NWELL, x1, y1, x2, y2, cell)
        self.tie((x1 + x2) / 2, (y1 + y2) / 2, net, label_layer, cell)

    def band(self, right=BAND_RIGHT, bottom=BAND_BOTTOM, top=BAND_TOP, net="VDD", label_layer=METAL1_TEXT):
        self.well(-0.24, bottom, right, top, net, label_layer)

    def island(self, left, right, bottom=ISLAND_BOTTOM, top=ISLAND_TOP, net="VDDH", label_layer=METAL3_PIN):
        self.well(left, bottom, right, top, net, label_layer)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.top.name + ".gds"))


# CASES
def own_band(name, gap, right=None):
    drawing = Drawing(name)
    drawing.boundary()
    drawing.band()
    left = BAND_RIGHT + gap
    drawing.island(left, right or left + 3.10)
    return drawing


def no_band(name, left, right):
    drawing = Drawing(name)
    drawing.boundary()
    drawing.island(left, right)
    return drawing


def right_reach():
    drawing = Drawing("right_reach")
    drawing.boundary()
    drawing.band()

    # Island in a subcell whose tie carries a terminal label, as the kit's device generators write them
    island = drawing.subcell("right_reach_island", WIDTH - 2.03, 0)
    drawing.box(NWELL, -3.10, ISLAND_BOTTOM, 0, ISLAND_TOP, island)
    drawing.tie(-1.55, 3.78, "S", METAL1_TEXT, island)
    drawing.riser(WIDTH - 2.03 - 1.55, 3.78, METAL3[0])
    drawing.label(METAL3_PIN, "VDDH", WIDTH - 2.03 - 1.55, 3.78)
    return drawing


def rows_least():
    drawing = Drawing("rows_least")
    drawing.boundary()
    drawing.band()
    drawing.island(BAND_RIGHT + 1.90, BAND_RIGHT + 5.00, bottom=0.04, top=3.00)
    return drawing


def diagonal_own():
    drawing = Drawing("diagonal_own")
    drawing.boundary()
    drawing.band(top=3.00)
    drawing.island(BAND_RIGHT + 1.30, BAND_RIGHT + 4.40, bottom=4.30, top=6.00)
    return drawing


def diagonal_right():
    drawing = Drawing("diagonal_right", dbu=0.0005)
    drawing.boundary()
    drawing.island(3.00, WIDTH - 0.24 - 1.50, bottom=BAND_TOP + 1.00, top=7.20)
    return drawing


def pmos_in_island():
    drawing = own_band("pmos_in_island", 1.80)
    drawing.box(ACTIV, 3.40, 2.40, 4.20, 3.20)
    drawing.box(PSD, 3.30, 2.30, 4.30, 3.30)
    drawing.box(GATPOLY, 3.75, 2.20, 3.85, 3.40)
    drawing.box(CONT, 3.50, 2.72, 3.66, 2.88)
    drawing.box(METAL1, 3.45, 2.65, 3.70, 2.95)
    drawing.label(METAL1_PIN, "VDD", 3.55, 2.80)
    return drawing


def gate_on_tie():
    drawing = own_band("gate_on_tie", 1.80)
    drawing.box(ACTIV, 3.40, 4.40, 4.20, 4.80)
    drawing.box(GATPOLY, 3.70, 4.30, 3.90, 4.90)
    drawing.box(CONT, 3.72, 4.52, 3.88, 4.68)
    drawing.box(METAL1, 3.65, 4.45, 3.95, 4.75)
    drawing.label(METAL1_TEXT, "A", 3.80, 4.60)
    return drawing


def both_nets():
    drawing = own_band("both_nets", 1.80)
    drawing.tie(3.50, 2.50, "VDD", METAL1_TEXT)
    return drawing


def no_tie():
    drawing = Drawing("no_tie")
    drawing.boundary()
    drawing.band()
    drawing.box(NWELL, 3.03, ISLAND_BOTTOM, 6.13, ISLAND_TOP)
    drawing.box(METAL3, 4.00, 3.50, 5.00, 3.80)
    drawing.label(METAL3_PIN, "VDDH", 4.50, 3.65)
    return drawing


def no_prbnd():
    drawing = Drawing("no_prbnd")
    drawing.band()
    drawing.island(3.03, 6.13)
    return drawing


def no_high_well():
    drawing = Drawing("no_high_well")
    drawing.boundary()
    drawing.band()
    return drawing


def renamed_nets():
    drawing = Drawing("renamed_nets")
    drawing.boundary()
    drawing.band(net="VCC", label_layer=METAL1_PIN)
    drawing.island(3.03, 6.13, net="VCCH", label_layer=METAL2_TEXT)
    return drawing


def cases():
    return [
        own_band("own_180", 1.80),
        own_band("own_179", 1.79),
        right_reach(),
        own_band("own_least_first", 1.82, right=WIDTH - 0.24 - 1.85),
        own_band("own_least_last", 1.85, right=WIDTH - 0.24 - 1.82),
        no_band("left_least", 0.24 + 1.81, WIDTH - 0.24 - 1.86),
        no_band("right_least", 0.24 + 1.86, WIDTH - 0.24 - 1.81),
        rows_least(),
        diagonal_own(),
        diagonal_right(),
        pmos_in_island(),
        gate_on_tie(),
        both_nets(),
        no_tie(),
        no_prbnd(),
        no_high_well(),
        renamed_nets(),
    ]


if __name__ == "__main__":
    write_cases(cases, "own_180")

#!/usr/bin/env python3
import os
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

CELL = "top"
DBU = 0.001

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(CELL)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        nm = [round(value / DBU) for value in (left, bottom, right, top)]
        self.cell.shapes(index).insert(pya.Box(*nm))

    def polygon(self, layer, points):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.Polygon([pya.Point(round(x / DBU), round(y / DBU)) for x, y in points]))

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        self.box(CONT, left + 0.07, bottom + 0.07, left + 0.23, bottom + 0.23)

    def n_plus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(NSD, left, bottom, right, top)

    def write(self, folder, name):
        path = os.path.join(folder, name + ".gds")
        self.layout.write(path)
        return path


# latch-up ties

def tall_tie():
    drawing = Drawing()
    drawing.tie(-2.0, -20.0, 0.0, 20.0)
    return drawing


def lub_tie_at_19_99(folder):
    drawing = tall_tie()
    drawing.n_plus(17.99, -1.0, 19.99, 1.0)
    return drawing.write(folder, "lub_tie_at_19_99")


def lub_tie_at_20_01(folder):
    drawing = tall_tie()
    drawing.n_plus(18.01, -1.0, 20.01, 1.0)
    return drawing.write(folder, "lub_tie_at_20_01")


def lub_strip_at_12(folder):
    drawing = tall_tie()
    drawing.n_plus(10.0, -1.0, 12.0, 1.0)
    return drawing.write(folder, "lub_strip_at_12")


def lub_beyond_corner(folder):
    # the far corner of the N+ speck sits at (6, 8) from the tie corner, so 10 um away
    drawing = Drawing()
    drawing.tie(-4.0, -4.0, 0.0, 0.0)
    drawing.n_plus(5.99, 7.99, 6.0, 8.0)
    return drawing.write(folder, "lub_beyond_corner")


def lub_near_area_first(folder):
    drawing = tall_tie()
    drawing.n_plus(6.0, -1.0, 8.0, 1.0)
    drawing.n_plus(13.0, 5.0, 15.0, 7.0)
    return drawing.write(folder, "lub_near_area_first")


def lub_near_area_last(folder):
    drawing = tall_tie()
    drawing.n_plus(13.0, 5.0, 15.0, 7.0)
    drawing.n_plus(6.0, -1.0, 8.0, 1.0)
    return drawing.write(folder, "lub_near_area_last")


def lub_gate_at_far_end(folder):
    # the channel under the gate is N+ area too, so the far edge at 14 um counts
    drawing = tall_tie()
    drawing.n_plus(10.0, -1.0, 14.0, 1.0)
    drawing.box(GATPOLY, 12.0, -1.5, 14.0, 1.5)
    return drawing.write(folder, "lub_gate_at_far_end")


def lub_well_over_far_end(folder):
    drawing = tall_tie()
    drawing.n_plus(10.0, -1.0, 14.0, 1.0)
    drawing.box(NWELL, 12.0, -3.0, 20.0, 3.0)
    return drawing.write(folder, "lub_well_over_far_end")


def lub_tie_without_contact(folder):
    drawing = Drawing()
    drawing.box(ACTIV, -2.0, -20.0, 0.0, 20.0)
    drawing.box(PSD, -2.1, -20.1, 0.1, 20.1)
    drawing.n_plus(4.0, -1.0, 6.0, 1.0)
    return drawing.write(folder, "lub_tie_without_contact")


def lub_tie_inside_well(folder):
    drawing = tall_tie()
    drawing.box(NWELL, -3.0, -21.0, 1.0, 21.0)
    drawing.n_plus(4.0, -1.0, 6.0, 1.0)
    return drawing.write(folder, "lub_tie_inside_well")


def lub_n_plus_only_in_well(folder):
    drawing = tall_tie()
    drawing.n_plus(30.0, -1.0, 32.0, 1.0)
    drawing.box(NWELL, 29.0, -2.0, 33.0, 2.0)
    return drawing.write(folder, "lub_n_plus_only_in_well")


def lub_no_activ(folder):
    drawing = Drawing()
    drawing.box(METAL1, 0.0, 0.0, 1.0, 1.0)
    drawing.box(PSD, 0.0, 0.0, 1.0, 1.0)
    return drawing.write(folder, "lub_no_activ")


# wide-line spacing

def metal1_pair(folder, name, wide, gap):
    drawing = Drawing()
    drawing.box(METAL1, 0.0, 0.0, wide, 5.0)
    drawing.box(METAL1, wide + gap, 0.0, wide + gap + 0.16, 5.0)
    return drawing.write(folder, name)


def m1_gap_220_beside_310(folder):
    return metal1_pair(folder, "m1_gap_220_beside_310", 0.31, 0.22)


def m1_gap_219_beside_310(folder):
    return metal1_pair(folder, "m1_gap_219_beside_310", 0.31, 0.219)


def m1_gap_219_beside_300(folder):
    return metal1_pair(folder, "m1_gap_219_beside_300", 0.30, 0.219)


def m1_gap_265_beside_400(folder):
    drawing = Drawing()
    drawing.box(METAL1, 0.0, 0.0, 0.4, 3.0)
    drawing.box(METAL1, 0.665, -1.0, 0.865, 4.0)
    return drawing.write(folder, "m1_gap_265_beside_400")


def m2_run(folder, name, run):
    # the 0.23 um gap keeps the plain Metal2 space (0.21 um) but not Mn.e (0.24 um)
    drawing = Drawing()
    drawing.box(METAL1, -5.0, 0.0, -4.0, 1.0)
    drawing.box(METAL2, 0.0, 0.0, 0.5, 10.0)
    drawing.box(METAL2, 0.73, 2.0, 0.93, 2.0 + run)
    return drawing.write(folder, name)


def m2_run_100(folder):
    return m2_run(folder, "m2_run_100", 1.0)


def m2_run_101(folder):
    return m2_run(folder, "m2_run_101", 1.01)


def m1_square_pair(folder, name, side):
    drawing = Drawing()
    drawing.box(METAL1, 0.0, 0.0, side, side)
    drawing.box(METAL1, side + 0.5, 0.0, 2 * side + 0.5, side)
    return drawing.write(folder, name)


def m1_squares_10_00(folder):
    return m1_square_pair(folder, "m1_squares_10_00", 10.0)


def m1_squares_10_01(folder):
    return m1_square_pair(folder, "m1_squares_10_01", 10.01)


def tm2_run(folder, name, run):
    drawing = Drawing()
    drawing.box(METAL1, -10.0, 0.0, -9.0, 1.0)
    drawing.box(TOPMETAL2, 0.0, 0.0, 6.0, 60.0)
    drawing.box(TOPMETAL2, 10.0, 5.0, 12.5, 5.0 + run)
    return drawing.write(folder, name)


def tm2_run_50_00(folder):
    return tm2_run(folder, "tm2_run_50_00", 50.0)


def tm2_run_50_01(folder):
    return tm2_run(folder, "tm2_run_50_01", 50.01)


def m1_two_gaps(folder, name, near_first):
    # a wide line with a neighbour 0.25 um away on its right and 0.30 um away on its left
    drawing = Drawing()
    near = (0.75, 0.0, 0.91, 5.0)
    far = (-0.46, 0.0, -0.30, 5.0)
    drawing.box(METAL1, *(near if near_first else far))
    drawing.box(METAL1, 0.0, 0.0, 0.5, 5.0)
    drawing.box(METAL1, *(far if near_first else near))
    return drawing.write(folder, name)


def m1_near_gap_first(folder):
    return m1_two_gaps(folder, "m1_near_gap_first", True)


def m1_near_gap_last(folder):
    return m1_two_gaps(folder, "m1_near_gap_last", False)


def m1_wide_stretch(folder, name, length):
    # a 0.2 um line widened to 0.5 um over part of its length; the straight side faces a
    # neighbour 0.21 um away along all of its 5 um
    drawing = Drawing()
    drawing.polygon(METAL1, [(0.0, 0.0), (0.2, 0.0), (0.2, 2.0), (0.5, 2.0), (0.5, 2.0 + length), (0.2, 2.0 + length), (0.2, 5.0), (0.0, 5.0)])
    drawing.box(METAL1, -0.37, 0.0, -0.21, 5.0)
    return drawing.write(folder, name)


def m1_wide_stretch_080(folder):
    return m1_wide_stretch(folder, "m1_wide_stretch_080", 0.8)


def m1_wide_stretch_120(folder):
    return m1_wide_stretch(folder, "m1_wide_stretch_120", 1.2)


def m1_notch(folder):
    # a U whose 0.5 um arms face each other across 0.2 um
    drawing = Drawing()
    drawing.polygon(METAL1, [(0.0, 0.0), (1.2, 0.0), (1.2, 3.0), (0.7, 3.0), (0.7, 0.5), (0.5, 0.5), (0.5, 3.0), (0.0, 3.0)])
    return drawing.write(folder, "m1_notch")


def m1_missing(folder):
    drawing = Drawing()
    drawing.box(METAL2, 0.0, 0.0, 0.5, 5.0)
    return drawing.write(folder, "m1_missing")


# broken files

def garbled(folder):
    path = os.path.join(folder, "garbled.gds")
    with open(path, "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x02\x58" + b"this is not a stream file\n" * 8)
    return path


CASES = [
    lub_tie_at_19_99,
    lub_tie_at_20_01,
    lub_strip_at_12,
    lub_beyond_corner,
    lub_near_area_first,
    lub_near_area_last,
    lub_gate_at_far_end,
    lub_well_over_far_end,
    lub_tie_without_contact,
    lub_tie_inside_well,
    lub_n_plus_only_in_well,
    lub_no_activ,
    m1_gap_220_beside_310,
    m1_gap_219_beside_310,
    m1_gap_219_beside_300,
    m1_gap_265_beside_400,
    m2_run_100,
    m2_run_101,
    m1_squares_10_00,
    m1_squares_10_01,
    tm2_run_50_00,
    tm2_run_50_01,
    m1_near_gap_first,
    m1_near_gap_last,
    m1_wide_stretch_080,
    m1_wide_stretch_120,
    m1_notch,
    m1_missing,
    garbled,
]


def write_all(folder):
    os.makedirs(folder, exist_ok=True)
    return {case.__name__: case(folder) for case in CASES}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} FOLDER")
    for path in write_all(sys.argv[1]).values():
        print(path)

"""Layout cases for the rule script"""
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Metal test shapes sit right of the tie, out of its way
METAL_X = 100.0

REPOSITORY = Path(__file__).resolve().parents[2]

CASES = {}


def case(draw):
    CASES[draw.__name__] = draw
    return draw


def box(cell, spec, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*spec)).insert(db.DBox(x1, y1, x2, y2))


def tie(cell, x, y, contact=True):
    """Substrate tie of 1 um Activ in pSD, with its Metal1 pad."""
    box(cell, ACTIV, x, y, x + 1, y + 1)
    box(cell, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    box(cell, METAL1, x + 0.3, y + 0.3, x + 0.7, y + 0.7)
    if contact:
        box(cell, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def nplus(cell, x1, y1, x2, y2):
    box(cell, ACTIV, x1, y1, x2, y2)


def lines(cell, spec, width_left, width_right, gap, length, shift=0.0):
    """Two parallel vertical lines, the right one moved up by shift."""
    left = METAL_X
    right = left + width_left + gap
    box(cell, spec, left, 0, left + width_left, length)
    box(cell, spec, right, shift, right + width_right, shift + length)


# LU.b, with the N+ area at a known distance from the tie's right edge at x = 1
@case
def lu_near(cell):
    tie(cell, 0, 0)
    nplus(cell, 18, 0, 20, 1)


@case
def lu_edge(cell):
    tie(cell, 0, 0)
    nplus(cell, 16, 0, 21, 1)


@case
def lu_far(cell):
    tie(cell, 0, 0)
    nplus(cell, 26, 0, 28, 1)


@case
def lu_partial(cell):
    tie(cell, 0, 0)
    nplus(cell, 16, 0, 22, 1)


@case
def lu_diagonal_near(cell):
    tie(cell, 0, 0)
    nplus(cell, 14.5, 14.5, 15, 15)


@case
def lu_diagonal_far(cell):
    tie(cell, 0, 0)
    nplus(cell, 15.5, 15.5, 16, 16)


@case
def lu_uncontacted(cell):
    tie(cell, 0, 0, contact=False)
    nplus(cell, 6, 0, 8, 1)


@case
def lu_tie_in_well(cell):
    tie(cell, 0, 0)
    box(cell, NWELL, -1, -1, 2, 2)
    nplus(cell, 6, 0, 8, 1)


@case
def lu_nplus_in_well(cell):
    tie(cell, 0, 0)
    nplus(cell, 26, 0, 28, 1)
    box(cell, NWELL, 25, -1, 29, 2)


@case
def lu_pplus_far(cell):
    tie(cell, 0, 0)
    nplus(cell, 26, 0, 28, 1)
    box(cell, PSD, 25.8, -0.2, 28.2, 1.2)


@case
def lu_two_ties_near_right(cell):
    tie(cell, 0, 0)
    tie(cell, 60, 0)
    nplus(cell, 42, 0, 44, 1)


@case
def lu_two_ties_near_left(cell):
    tie(cell, 0, 0)
    tie(cell, 60, 0)
    nplus(cell, 18, 0, 20, 1)


@case
def lu_two_areas_far_right(cell):
    tie(cell, 30, 0)
    nplus(cell, 20, 0, 22, 1)
    nplus(cell, 58, 0, 60, 1)


@case
def lu_two_areas_far_left(cell):
    tie(cell, 30, 0)
    nplus(cell, 2, 0, 4, 1)
    nplus(cell, 38, 0, 40, 1)


# Pairs of straight lines as (layer, left width, right width, gap, length, shift)
LINE_PAIRS = {
    # Metal1 wide spacing
    "m1_fail": (METAL1, 0.4, 0.4, 0.21, 5, 0),
    "m1_pass": (METAL1, 0.4, 0.4, 0.22, 5, 0),
    "m1_narrow": (METAL1, 0.3, 0.3, 0.2, 5, 0),
    "m1_wide_left": (METAL1, 0.32, 0.2, 0.2, 5, 0),
    "m1_wide_right": (METAL1, 0.2, 0.32, 0.2, 5, 0),
    "m1_short_run": (METAL1, 0.4, 0.4, 0.2, 5, 4.0),
    "m1_long_run": (METAL1, 0.4, 0.4, 0.2, 5, 3.9),
    "m1_10um_fail": (METAL1, 10.5, 10.5, 0.5, 12, 0),
    "m1_10um_pass": (METAL1, 10.5, 10.5, 0.6, 12, 0),
    "m1_10um_narrow": (METAL1, 10.0, 10.0, 0.5, 12, 0),
    "m1_10um_short_run": (METAL1, 10.5, 10.5, 0.5, 12, 2.0),
    "m1_10um_long_run": (METAL1, 10.5, 10.5, 0.5, 12, 1.9),
    # Metal2 wide spacing
    "m2_fail": (METAL2, 0.5, 0.5, 0.2, 20, 0),
    "m2_pass": (METAL2, 0.5, 0.5, 0.24, 20, 0),
    "m2_space_022": (METAL2, 0.5, 0.5, 0.22, 20, 0),
    "m2_narrow": (METAL2, 0.39, 0.39, 0.22, 20, 0),
    "m2_wide_left": (METAL2, 0.4, 0.2, 0.22, 20, 0),
    "m2_wide_right": (METAL2, 0.2, 0.4, 0.22, 20, 0),
    "m2_short_run": (METAL2, 0.5, 0.5, 0.22, 5, 4.0),
    "m2_long_run": (METAL2, 0.5, 0.5, 0.22, 5, 3.9),
    # Wide spacing of 0.5 um lines on the upper metals
    "m3_fail": (METAL3, 0.5, 0.5, 0.2, 20, 0),
    "m3_pass": (METAL3, 0.5, 0.5, 0.24, 20, 0),
    "m4_fail": (METAL4, 0.5, 0.5, 0.2, 20, 0),
    "m4_pass": (METAL4, 0.5, 0.5, 0.24, 20, 0),
    "m5_fail": (METAL5, 0.5, 0.5, 0.2, 20, 0),
    "m5_pass": (METAL5, 0.5, 0.5, 0.24, 20, 0),
    # Wide spacing of 10 um lines
    "m3_10um_fail": (METAL3, 10.5, 10.5, 0.5, 12, 0),
    "m3_10um_pass": (METAL3, 10.5, 10.5, 0.6, 12, 0),
    "m3_10um_narrow": (METAL3, 10.0, 10.0, 0.5, 12, 0),
    "m3_10um_short_run": (METAL3, 10.5, 10.5, 0.5, 12, 2.0),
    "m3_10um_long_run": (METAL3, 10.5, 10.5, 0.5, 12, 1.9),
    # TopMetal2 wide spacing
    "tm2_fail": (TOPMETAL2, 6, 6, 4, 60, 0),
    "tm2_pass": (TOPMETAL2, 6, 6, 5, 60, 0),
    "tm2_narrow": (TOPMETAL2, 5, 5, 4, 60, 0),
    "tm2_short_run": (TOPMETAL2, 6, 6, 4, 60, 10),
    "tm2_long_run": (TOPMETAL2, 6, 6, 4, 60, 9.9),
}


def line_pair(layer, width_left, width_right, gap, length, shift):
    def draw(cell):
        tie(cell, 0, 0)
        lines(cell, layer, width_left, width_right, gap, length, shift)
    return draw


for name, pair in LINE_PAIRS.items():
    CASES[name] = line_pair(*pair)


def neck(stub):
    """A narrow line widened over a stub, its straight edge 0.22 um from a narrow neighbour."""
    def draw(cell):
        tie(cell, 0, 0)
        box(cell, METAL2, METAL_X, 0, METAL_X + 0.2, 10)
        box(cell, METAL2, METAL_X - 0.3, 4, METAL_X + 0.2, 4 + stub)
        box(cell, METAL2, METAL_X + 0.42, 0, METAL_X + 0.62, 10)
    return draw


CASES["m2_neck_short"] = neck(0.8)
CASES["m2_neck_long"] = neck(1.2)


@case
def m2_notch(cell):
    """A U of 0.5 um arms with a 0.2 um slot 3 um deep."""
    tie(cell, 0, 0)
    box(cell, METAL2, METAL_X, 0, METAL_X + 1.2, 0.5)
    box(cell, METAL2, METAL_X, 0.5, METAL_X + 0.5, 3.5)
    box(cell, METAL2, METAL_X + 0.7, 0.5, METAL_X + 1.2, 3.5)


@case
def m2_three(cell):
    tie(cell, 0, 0)
    lines(cell, METAL2, 0.5, 0.5, 0.2, 20)
    box(cell, METAL2, METAL_X + 1.4, 0, METAL_X + 1.9, 20)


@case
def m2_hierarchy(cell):
    """One wide line in a child cell, placed twice 0.2 um apart."""
    tie(cell, 0, 0)
    layout = cell.layout()
    child = layout.create_cell("line")
    box(child, METAL2, 0, 0, 0.5, 20)
    for x in (METAL_X, METAL_X + 0.7):
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, 0)))


def slant(gap):
    """Two 0.5 um lines 10 um long at 30 degrees."""
    def draw(cell):
        tie(cell, 0, 0)
        angle = math.radians(30)
        for k in range(2):
            step = k * (0.5 + gap)
            x, y = METAL_X - step * math.sin(angle), step * math.cos(angle)
            end = db.DPoint(x + 10 * math.cos(angle), y + 10 * math.sin(angle))
            path = db.DPath([db.DPoint(x, y), end], 0.5)
            cell.shapes(cell.layout().layer(*METAL2)).insert(path)
    return draw


CASES["m2_slant_fail"] = slant(0.2)
CASES["m2_slant_pass"] = slant(0.25)


# Layouts that the script must refuse
@case
def no_layers(cell):
    box(cell, METAL2, 0, 0, 1, 1)


@case
def no_psd(cell):
    box(cell, ACTIV, 0, 0, 1, 1)
    box(cell, METAL1, 0, 0, 1, 1)


@case
def two_tops(cell):
    tie(cell, 0, 0)
    box(cell.layout().create_cell("spare"), METAL1, 0, 0, 1, 1)


def write(name, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    CASES[name](layout.create_cell(name))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def main(folder):
    folder = Path(folder).resolve()

    # Refuse a folder in the repository outside build, to keep GDS out of commits
    if folder.is_relative_to(REPOSITORY) and not folder.is_relative_to(REPOSITORY / "build"):
        sys.exit(f"rule_cases.py writes no GDS into the repository: {folder}")

    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        print(f"drawing {name}")
        write(name, folder)
    print(f"wrote {len(CASES)} cases into {folder}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_cases.py FOLDER")
    main(sys.argv[1])

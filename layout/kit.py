"""SG13G2 layout helpers"""
import os
import sys
from pathlib import Path

# Load the kit's PCells
KLAYOUT_PATH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
os.environ["KLAYOUT_PATH"] = str(KLAYOUT_PATH)
sys.path += [str(KLAYOUT_PATH / "python"),
             str(KLAYOUT_PATH / "python/pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Layers as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
THICKGATEOX = (44, 0)
VIA2 = (29, 0)
PIN_TYPE = 25

VIA_SIZE = 0.19
VIA_PAD = 0.39   # enclosure 0.1 on both metals, above the 0.144 um2 area of Metal2


def new_layout(name):
    """Return an empty layout in the kit's technology and its top cell."""
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


def device(layout, pcell, **params):
    """Return a cell of the kit's PCell; values are strings with units ('2u')."""
    cell = layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {pcell}")
    return cell


def place(top, cell, x, y, rotation=0, mirror=False):
    """Place a cell with its origin at (x, y) um and return the instance."""
    trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    return top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def layer(top, spec):
    return top.layout().layer(*spec)


def box(top, spec, x1, y1, x2, y2):
    top.shapes(layer(top, spec)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(top, spec, points, width):
    """Draw a path through (x, y) points, square ends out by half the width."""
    path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    top.shapes(layer(top, spec)).insert(path)


def via1(top, x, y):
    """Join Metal1 and Metal2 at (x, y) with one via and its pads."""
    half, pad = VIA_SIZE / 2, VIA_PAD / 2
    box(top, VIA1, x - half, y - half, x + half, y + half)
    box(top, METAL1, x - pad, y - pad, x + pad, y + pad)
    box(top, METAL2, x - pad, y - pad, x + pad, y + pad)


def via2(top, x, y):
    """Join Metal2 and Metal3 at (x, y) with one via and its pads."""
    half, pad = VIA_SIZE / 2, VIA_PAD / 2
    box(top, VIA2, x - half, y - half, x + half, y + half)
    box(top, METAL2, x - pad, y - pad, x + pad, y + pad)
    box(top, METAL3, x - pad, y - pad, x + pad, y + pad)


def pin(top, spec, name, x, y):
    """Label a port on a metal's pin datatype, on a shape of that metal."""
    top.shapes(layer(top, (spec[0], PIN_TYPE))).insert(pya.DText(name, x, y))


def save(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    print(f"wrote {path}")

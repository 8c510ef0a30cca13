"""LU.b and wide-metal spacing"""
import math
import sys
from pathlib import Path

import klayout.db as db

# Layers as (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
NEEDED = ("Activ", "pSD", "Metal1")

# Reach from a substrate tie in um
TIE_REACH = 20.0

# Wide-metal spacing as (rule, layer, width above, run above, space) in um
SPACING = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# The reach is a polygon with a vertex on the circle every degree. It falls short of the
# circle by under 1 nm between vertices, so a part at exactly 20 um off the axes can be flagged.
CIRCLE_POINTS = 360

MARKERS_SHOWN = 5


class RuleError(Exception):
    pass


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}), needs exactly one")
    return layout, tops[0]


def flat_region(layout, top, spec):
    """Merged shapes of one layer through the whole hierarchy, empty when the layer is absent."""
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


def reach_disc(radius):
    """Polygon inscribed in a circle, with vertices on both axes."""
    points = [db.Point(int(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS))),
                       int(round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup(layout, regions):
    """N+ areas outside NWell with a part beyond the reach of every substrate tie."""
    nwell = regions["NWell"]
    nplus = (regions["Activ"] - regions["pSD"]) - nwell
    pplus = (regions["Activ"] & regions["pSD"]) - nwell
    ties = pplus.interacting(regions["Cont"])

    # Grow each tie by the reach and take what N+ is left outside
    reach = ties.minkowski_sum(reach_disc(to_dbu(layout, TIE_REACH)))
    reach.merge()
    beyond = nplus - reach
    return nplus.interacting(beyond).count(), ties.count(), beyond


def wide_spacing(layout, metal, width, run, space):
    """Gaps under the space beside the wide part of a line, over a run above the limit."""
    half = to_dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half)

    # Check from the edges of the wide part itself. Drawn edges at odd angles come back a
    # database unit off after sizing, so selecting the drawn edges that match would drop them.
    wide_edges = wide.edges()

    # Pair them with facing edges closer than the space. The check keeps a projection equal to
    # its minimum, so the minimum is one database unit above the run.
    pairs = wide_edges.separation_check(metal.edges(), to_dbu(layout, space), False,
                                        db.Metrics.Euclidian, None, to_dbu(layout, run) + 1, None)

    # Merge the markers, because a gap between two wide lines is found from both sides
    markers = pairs.polygons()
    markers.merge()
    return markers


def show(layout, markers):
    boxes = sorted(polygon.bbox() for polygon in markers.each())
    for bbox in boxes[:MARKERS_SHOWN]:
        box = bbox.to_dtype(layout.dbu)
        print(f"    at {box.left:.3f} {box.bottom:.3f} to {box.right:.3f} {box.top:.3f} um")
    if len(boxes) > MARKERS_SHOWN:
        print(f"    and {len(boxes) - MARKERS_SHOWN} more")


def check(path):
    """Print one GDS's counts and return its number of violations."""
    print(f"== {path}")
    layout, top = read_top(path)
    print(f"top cell {top.name}, dbu {layout.dbu} um")

    # Flatten every layer and name those absent
    regions = {}
    for name, spec in LAYERS.items():
        regions[name] = flat_region(layout, top, spec)
        count = regions[name].count()
        state = "" if count else ", absent"
        print(f"{name} {spec[0]}/{spec[1]} {count} polygons{state}")
    missing = [name for name in NEEDED if regions[name].is_empty()]
    if missing:
        raise RuleError(f"{path} lacks {', '.join(missing)}, which the rules need")

    # Measure LU.b
    print(f"measuring LU.b, reach {TIE_REACH} um")
    violations, ties, beyond = latchup(layout, regions)
    print(f"{ties} substrate ties")
    print(f"LU.b {violations} violations")
    show(layout, beyond)
    total = violations

    # Measure the wide-metal spacing
    print("measuring the wide-metal spacing")
    for rule, name, width, run, space in SPACING:
        markers = wide_spacing(layout, regions[name], width, run, space)
        state = f", {name} absent" if regions[name].is_empty() else ""
        print(f"{rule} {markers.count()} violations"
              f" ({name} {space} um beside width above {width} um, run above {run} um{state})")
        show(layout, markers)
        total += markers.count()
    return total


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]")
        print("FAIL")
        return 2
    violations, errors = 0, 0
    for path in paths:
        try:
            violations += check(path)
        except RuleError as error:
            print(f"error: {error}")
            errors += 1
    if errors:
        print(f"{errors} of {len(paths)} GDS could not be checked")
    print(f"{violations} violations in all")
    print("PASS" if violations == 0 and errors == 0 else "FAIL")
    return 2 if errors else (1 if violations else 0)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as db

HELP = """\
Measures two layout rules of the IHP SG13G2 kit on a GDS and prints what it
found for each rule and layer.

LU.b: every part of every N+ active area in PWell must lie within 20 um of a
substrate tie. N+ active is Activ (1/0) less pSD (14/0) and nSD.block (7/21).
A tie is Activ inside pSD. PWell is the cell's extent less NWell (31/0),
PWell.block (46/21) and the 1 nm rim of DigiSub (60/0). Distances are
Euclidean and every part of an N+ area is measured. This is stricter than the
kit's deck, which flags an N+ area only when no part of it comes within 20 um
of a tie.

Wide-line spacing, where the two edges run in parallel for more than the run:

  rule    layer              wide above   run above   space
  M1.e    Metal1 (8/0)       0.3 um       1 um        0.22 um
  Mn.e    Metal2-5           0.39 um      1 um        0.24 um
  M1.f    Metal1             10 um        10 um       0.6 um
  Mn.f    Metal2-5           10 um        10 um       0.6 um
  TM2.bR  TopMetal2 (134/0)  5 um         50 um       5 um

Metal2 to Metal5 are 10/0, 30/0, 50/0 and 67/0. As in the kit's deck, the
wide part is what survives sizing the merged layer down and up by half the
width, and for TopMetal2 it leaves out IND (27/0). The space between two wide
lines is checked as well, which the deck's shielded check does not see.

Exit status is 0 when every rule was measured and held, 1 on any violation,
and 2 when the rules cannot be measured: a file that is missing or cannot be
read, no such top cell (or several top cells and no --top), no shapes on Activ
or Metal1, or no N+ active in PWell. Such a file is not a core layout. Empty
upper metals are reported as such and do not fail.
"""

LAYERS = {
    "activ": (1, 0),
    "psd": (14, 0),
    "nsd_block": (7, 21),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "digisub": (60, 0),
    "ind": (27, 0),
    "topmetal2": (134, 0),
}

METALS = [
    ("M1", "Metal1", (8, 0), 0.3, 0.22),
    ("M2", "Metal2", (10, 0), 0.39, 0.24),
    ("M3", "Metal3", (30, 0), 0.39, 0.24),
    ("M4", "Metal4", (50, 0), 0.39, 0.24),
    ("M5", "Metal5", (67, 0), 0.39, 0.24),
]

LU_B_LIMIT = 20.0
WIDE_RUN = 1.0
VERY_WIDE = 10.0
VERY_WIDE_SPACE = 0.6
TM2_WIDE = 5.0
TM2_RUN = 50.0
TM2_SPACE = 5.0

DISK_SIDES = 128
PLACES_SHOWN = 10


class LayoutError(Exception):
    pass


def load(path, top):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path} has no cell {top}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise LayoutError(f"{path} needs --top, its top cells are: {names}")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disk(radius):
    # vertices on the circle keep the grown ties within the true distance
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


def convex_corners(polygon):
    # contours run with the filled side on the right, so a right turn is a convex corner
    for k in range(polygon.holes() + 1):
        points = list(polygon.each_point_hull() if k == 0 else polygon.each_point_hole(k - 1))
        for i, point in enumerate(points):
            before, after = points[i - 1], points[(i + 1) % len(points)]
            if (point.x - before.x) * (after.y - point.y) < (point.y - before.y) * (after.x - point.x):
                yield point


def grown(shapes, radius):
    # the Euclidean growth built from edge strips and corner disks, which is many times
    # quicker than Region.minkowski_sum on guard rings
    if radius <= 0:
        return shapes.dup()
    circle = disk(radius)
    result = shapes + shapes.edges().extended_out(radius)
    result += db.Region([circle.moved(point.x, point.y)
                         for polygon in shapes.each() for point in convex_corners(polygon)])
    return result.merged()


def places(items, dbu):
    result = []
    for item in items:
        center = item.bbox().center()
        result.append(f"({center.x * dbu:.3f}, {center.y * dbu:.3f})")
    return result


def lu_b(layout, cell):
    dbu = layout.dbu
    layers = {name: region(layout, cell, LAYERS[name])
              for name in ("activ", "psd", "nsd_block", "nwell", "pwell_block", "digisub")}
    activ = layers["activ"]
    if activ.is_empty():
        raise LayoutError("no shapes on Activ 1/0")

    digisub = layers["digisub"]
    digisub_rim = digisub - digisub.sized(-round(0.001 / dbu))
    pwell = db.Region(cell.bbox()) - layers["pwell_block"] - layers["nwell"] - digisub_rim
    nplus = (activ - (layers["psd"] + layers["nsd_block"])) & pwell
    ties = (activ & layers["psd"]) & pwell
    if nplus.is_empty():
        raise LayoutError("no N+ active in PWell")

    limit = round(LU_B_LIMIT / dbu)
    outside = nplus - grown(ties, limit)
    if ties.is_empty():
        worst = math.inf
    else:
        # bisect the tie growth that just covers every N+ area
        if outside.is_empty():
            low, high = 0, limit
        else:
            box = nplus.bbox() + ties.bbox()
            low, high = limit, math.ceil(math.hypot(box.width(), box.height())) + 1
        while high - low > 1:
            middle = (low + high) // 2
            if (nplus - grown(ties, middle)).is_empty():
                high = middle
            else:
                low = middle
        worst = high * dbu

    print(f"LU.b    N+ areas {nplus.count()}, substrate ties {ties.count()}, "
          f"worst distance {worst:.3f} um (limit {LU_B_LIMIT:.3f} um), "
          f"violations {outside.count()}")
    shown = list(outside.each())[:PLACES_SHOWN]
    for polygon, place in zip(shown, places(shown, dbu)):
        print(f"        beyond {LU_B_LIMIT:g} um at {place}, {polygon.area() * dbu * dbu:.3f} um2")
    return outside.count()


def beside_wide(metal, wide, limit, run):
    # the wide line's own edges shield the deck's check, so two wide lines facing each
    # other are never seen there and their space is taken between the wide parts
    pairs = metal.separation_check(wide, limit, min_projection=run)
    return pairs + wide.space_check(limit, min_projection=run)


def wide_spacing(rule, name, metal, wide_source, width, run, space, dbu):
    metal = metal.merged()
    if metal.is_empty():
        print(f"{rule:7s} {name} has no shapes")
        return 0

    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)
    limit = round(space / dbu)
    pairs = beside_wide(metal, wide, limit, round(run / dbu) + 1)
    nearby = beside_wide(metal, wide, 2 * limit, round(run / dbu) + 1)
    distances = [pair.distance() for pair in nearby.each()]
    closest = f"closest {min(distances) * dbu:.3f} um" if distances else f"none within {2 * space:g} um"
    print(f"{rule:7s} {name} shapes {metal.count()}, wide {wide.count()}, {closest} "
          f"(limit {space:g} um beside wider than {width:g} um over more than {run:g} um), "
          f"violations {pairs.count()}")
    shown = list(pairs.each())[:PLACES_SHOWN]
    for pair, place in zip(shown, places(shown, dbu)):
        print(f"        {pair.distance() * dbu:.3f} um at {place}")
    return pairs.count()


def wide_lines(layout, cell):
    dbu = layout.dbu
    violations = 0
    for prefix, name, layer, width, space in METALS:
        metal = region(layout, cell, layer)
        if prefix == "M1" and metal.is_empty():
            raise LayoutError("no shapes on Metal1 8/0")
        violations += wide_spacing(f"{prefix}.e", name, metal, metal, width, WIDE_RUN, space, dbu)
        violations += wide_spacing(f"{prefix}.f", name, metal, metal, VERY_WIDE, VERY_WIDE,
                                   VERY_WIDE_SPACE, dbu)

    topmetal = region(layout, cell, LAYERS["topmetal2"])
    wide_source = topmetal - region(layout, cell, LAYERS["ind"])
    violations += wide_spacing("TM2.bR", "TopMetal2", topmetal, wide_source, TM2_WIDE, TM2_RUN,
                               TM2_SPACE, dbu)
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.top)
        print(f"{args.gds} cell {cell.name}")
        violations = lu_b(layout, cell) + wide_lines(layout, cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"{'fail' if violations else 'pass'}, violations {violations}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())

"""Adds the resistor marks that Magic leaves out of an IHP GDS, in place:
EXTBlock (111/0) over every rppd and rhigh body, and nSD (7/0) over the rhigh bodies
of the cells named with --rhigh. The marks cover the body and its contact heads as
the kit's PCells draw them.

    python3 layout/resistor_marks.py build/gds/eista_ref.gds --rhigh eista_ref_rhigh
"""

import argparse
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)

# the kit's rppd and rhigh PCells, 1 um wide: mark edges past the body in dbu-free um
EXTBLOCK_GROW = (0.2, 0.61)
NSD_GROW = (0.18, 0.61)


def marks(path, rhigh):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        raise SystemExit(f'{path}: no PolyRes (128/0), so no resistor to mark')
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    dbu = layout.dbu
    found = set()
    bodies = 0
    for cell in layout.each_cell():
        region = db.Region(cell.shapes(polyres))
        if region.is_empty():
            continue
        bodies += region.count()
        grow = [round(value / dbu) for value in EXTBLOCK_GROW]
        cell.shapes(extblock).insert(region.sized(grow[0], grow[1], 2))
        if cell.name in rhigh:
            found.add(cell.name)
            grow = [round(value / dbu) for value in NSD_GROW]
            cell.shapes(nsd).insert(region.sized(grow[0], grow[1], 2))
    missing = set(rhigh) - found
    if missing:
        raise SystemExit(f'{path}: no resistor body in the rhigh cells {sorted(missing)}')
    if not bodies:
        raise SystemExit(f'{path}: PolyRes (128/0) is empty')
    layout.write(path)
    return bodies


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument('gds')
    parser.add_argument('--rhigh', action='append', default=[])
    args = parser.parse_args(argv)
    count = marks(args.gds, args.rhigh)
    print(f'{args.gds}: {count} resistor bodies marked')


if __name__ == '__main__':
    sys.exit(main())

#!/usr/bin/env python3
"""Every part of a cell's N+ active in PWell within 20 um of a contacted pSD-PWell tie (LU.b).

The kit's KLayout deck flags an N+ active shape only where no part of it comes within that
reach, so a long finger with a tie near one end passes there. This check measures each part.
"""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV, CONT, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (14, 0), (7, 21), (31, 0), (46, 21)

# SG13G2 Layout Rules, section 7.2 (latch-up), rule LU.b
REACH_UM = 20.0

# sides of the polygon that stands for the reach's circle; drawn inside the circle, it falls
# short of the reach by 20 um (1 - cos(pi / 64)), 0.024 um, so the check errs on the safe side
SIDES = 64


class TiesError(Exception):
    """The check could not be made."""


def read(gds, cell_name=None):
    if not Path(gds).is_file():
        raise TiesError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise TiesError(f"{gds} can't be read: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise TiesError(f"{gds} holds no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise TiesError(f"{gds} holds {len(tops)} top cells; name one")
        cell = tops[0]
    return layout, cell


def far_parts(gds, cell_name=None, reach=REACH_UM):
    """N+ shapes checked, contacted ties found, and the parts of N+ active farther than reach
    from every tie, each as (x, y, width, height) of its bounding box in um."""
    layout, cell = read(gds, cell_name)

    def region(spec):
        return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()

    activ = region(ACTIV)
    well = region(NWELL) + region(PWELL_BLOCK)
    nactiv = (activ - region(PSD) - region(NSD_BLOCK) - well).merged()
    ties = ((activ & region(PSD)) - well).merged().interacting(region(CONT))
    if nactiv.is_empty():
        raise TiesError(f"{cell.name} holds no N+ active in PWell")

    radius = reach / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    covered = ties.decompose_trapezoids_to_region().minkowski_sum(circle).merged()
    far = (nactiv - covered).merged()
    parts = []
    for polygon in far.each():
        box = polygon.bbox()
        parts.append((box.center().x * layout.dbu, box.center().y * layout.dbu,
                      box.width() * layout.dbu, box.height() * layout.dbu))
    return nactiv.count(), ties.count(), sorted(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to check, if not the only top cell")
    arguments = parser.parse_args()
    try:
        shapes, ties, parts = far_parts(arguments.gds, arguments.cell)
    except TiesError as error:
        print(f"ties: {error}", file=sys.stderr)
        return 2
    for x, y, width, height in parts:
        print(f"fail: N+ active at ({x:.2f}, {y:.2f}), {width:.2f} by {height:.2f} um, farther than {REACH_UM:g} um from a tie")
    print(f"ties: {shapes} N+ active shapes against {ties} tie shapes, {len(parts)} parts farther than {REACH_UM:g} um")
    return 1 if parts else 0


if __name__ == "__main__":
    sys.exit(main())

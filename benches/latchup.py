"""Latch-up distance of a drawn cell: each part of N+ diffusion outside NWell within 20 um of a
substrate tie (rule LU.b)."""

import argparse
import math
import sys

import klayout.db as db

LIMIT_UM = 20.0
CIRCLE_SIDES = 64

# GDS layer and datatype, as in the kit's deck (rule_decks/layers_def.drc)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


class LatchupError(Exception):
    """The layout cannot be judged: unreadable, or without N+ diffusion or ties."""


def regions(layout):
    """N+ diffusion in PWell and the substrate ties (p+ diffusion in PWell), as Regions."""
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LatchupError(f"expected one top cell, found {len(tops)}")
    top = tops[0]

    def layer(number_datatype):
        index = layout.find_layer(*number_datatype)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    activ = layer(ACTIV)
    psd = layer(PSD)
    pwell = db.Region(top.bbox()) - layer(NWELL) - layer(PWELL_BLOCK)
    nactiv = (activ - psd - layer(NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    if nactiv.is_empty():
        raise LatchupError("no N+ diffusion outside NWell")
    if ties.is_empty():
        raise LatchupError("no substrate tie")
    return nactiv.merged(), ties.merged()


# A 64-gon inside the circle errs 0.024 um on the strict side at 20 um
def circle(radius):
    """A polygon inside the circle of this radius (database units), centred on the origin."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


# The kit's deck, which signoff runs, flags a diffusion shape only when no part of it comes
# within 20 um of a tie. We grow the ties by a circle and keep what is left of each shape.
def far_parts(nactiv, ties, radius):
    """Parts of nactiv farther than radius (database units) from every tie."""
    return nactiv - ties.minkowski_sum(circle(radius))


def worst_distance(nactiv, ties, step):
    """Smallest radius, to within step (database units), that leaves no part of nactiv far."""
    low, high = 0, step
    while not far_parts(nactiv, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > step:
        middle = (low + high) // 2
        if far_parts(nactiv, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check(path, limit_um=LIMIT_UM):
    """Worst distance in um and the boxes (um) of the parts beyond limit_um."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"cannot read {path}: {error}") from error
    nactiv, ties = regions(layout)
    unit = layout.dbu
    far = far_parts(nactiv, ties, round(limit_um / unit))
    worst = worst_distance(nactiv, ties, round(0.01 / unit)) * unit
    return worst, [polygon.bbox().to_dtype(unit) for polygon in far.each()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--limit", type=float, default=LIMIT_UM, help="um")
    args = parser.parse_args(argv)
    try:
        worst, far = check(args.gds, args.limit)
    except LatchupError as error:
        print(f"latch-up check: {error}")
        return 2
    print(f"latch-up check of {args.gds}: worst distance from N+ diffusion outside NWell "
          f"to a substrate tie {worst:.2f} um, limit {args.limit:g} um")
    for box in far:
        print(f"  beyond the limit: {box}")
    print("LATCHUP PASS" if not far else f"LATCHUP FAIL: {len(far)} part(s) beyond the limit")
    return 1 if far else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
INDUCTOR = (27, 0)
LU_B_LIMIT = 20.0

# rule, layer name, layer, wider than, run above, least space, layer left out of the wide lines
SPACING_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22, None),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6, None),
    *[("Mn.e", name, layer, 0.39, 1.0, 0.24, None)
      for name, layer in [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))]],
    *[("Mn.f", name, layer, 10.0, 10.0, 0.6, None)
      for name, layer in [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))]],
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0, INDUCTOR),
]


class LayoutError(Exception):
    pass


def load(path, cell_name):
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read ({str(error).splitlines()[0]})")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path}: no cells")
        if len(tops) > 1:
            names = ", ".join(top.name for top in tops)
            raise LayoutError(f"{path}: several top cells ({names}), choose one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disc(radius):
    # inscribed polygon with enough sides to stay within one database unit of the circle
    sides = max(8, math.ceil(math.pi / math.acos(1 - 1 / radius)))
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])


def beyond(nplus, pieces, radius):
    near = pieces.interacting(nplus.sized(radius))
    near.merged_semantics = False
    if radius < 4:
        return nplus - near.sized(radius)
    return nplus - near.minkowski_sum(disc(radius))


def latchup(layout, cell):
    dbu = layout.dbu

    def layer(spec):
        return shapes(layout, cell, spec)

    # derivations as in the kit deck
    digisub = layer(DIGISUB)
    pwell = db.Region(cell.bbox()) - layer(PWELL_BLOCK) - layer(NWELL) - (digisub - digisub.sized(-1))
    activ = layer(ACTIV)
    nplus = ((activ - layer(PSD) - layer(NSD_BLOCK)) & pwell).merged()
    ties = (activ & layer(PSD) & pwell).merged()

    limit = round(LU_B_LIMIT / dbu)
    if nplus.is_empty():
        return "no N+ active outside NWell", 0
    if ties.is_empty():
        return "no substrate tie", nplus.count()

    # Convex pieces are summed one by one. Merged semantics would join them again, and a Minkowski sum
    # of a polygon with holes takes seconds.
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False

    # Bisection on the reach of the ties. Only the N+ left beyond the lower bound is carried on, and the
    # search stops at five times the limit because the sums get slow at large radii.
    box = (nplus + ties).bbox()
    low, high = 0, min(math.ceil(math.hypot(box.width(), box.height())) + 10, 5 * limit)
    remaining = nplus
    while high - low > 1:
        middle = (low + high) // 2
        left = beyond(remaining, pieces, middle)
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left
    violations = nplus.interacting(beyond(nplus, pieces, limit)).count()
    if not beyond(remaining, pieces, high).is_empty():
        return f"worst distance above {high * dbu:.3f} um", violations
    return f"worst distance {high * dbu:.3f} um", violations


def wide_space(layout, cell, layer, width, run, space, excluded):
    dbu = layout.dbu
    metal = shapes(layout, cell, layer).merged()
    lines = metal - shapes(layout, cell, excluded) if excluded else metal
    half = round(width / 2 / dbu)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return "no wide line", 0

    # The edges of the wide lines that lie on the metal's outline face every metal edge, a wide one
    # too. A two-layer separation check of the metal against its own wide part reports no pair
    # between two wide lines, so the check runs on edges.
    wide_edges = wide.edges() & metal.edges()
    limit = round(space / dbu)
    # search to twice the limit so that a pass also shows its margin
    search = 2 * limit
    pairs = wide_edges.separation_check(metal.edges(), search, False, db.Edges.Euclidian, None,
                                        round(run / dbu) + 1, None)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        return f"no neighbour within {search * dbu:.3f} um", 0
    # two wide lines give a pair from each side; the markers of one place merge into one
    close = db.EdgePairs([pair for pair in pairs.each() if pair.distance() < limit])
    violations = close.polygons(1).merged().count()
    return f"smallest space {min(distances) * dbu:.3f} um", violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure latch-up tie distance and wide-metal spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the single top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        total = 0

        figure, violations = latchup(layout, cell)
        total += violations
        verdict = f"FAIL ({violations})" if violations else "pass"
        print(f"{'LU.b':<7}{'Activ':<10} N+ to substrate tie: {figure}, limit {LU_B_LIMIT:.3f} um, {verdict}")

        for rule, name, layer, width, run, space, excluded in SPACING_RULES:
            figure, violations = wide_space(layout, cell, layer, width, run, space, excluded)
            total += violations
            verdict = f"FAIL ({violations})" if violations else "pass"
            print(f"{rule:<7}{name:<10} beside width > {width:.2f} um over run > {run:.1f} um: {figure}, "
                  f"limit {space:.3f} um, {verdict}")
    except Exception as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        print(f"layout_rules: error: {message}", file=sys.stderr)
        return 2

    if total:
        print(f"layout rules: FAIL ({total} violations)")
        return 1
    print("layout rules: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())

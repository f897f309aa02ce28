#!/usr/bin/env python3
# Kit rule measurements: LU.b and wide-line spacing
import argparse
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

LU_B_REACH = 20.0
SEARCH_STEP = 0.05
CIRCLE_POINTS = 64

# rule, layers, a line wider than (um), parallel run above (um), minimum space (um)
SPACING_RULES = [
    ("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.60),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read as a layout: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, one is expected")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def disc(layout, radius):
    # inscribed polygon, so the reach is never overstated
    size = int(round(radius / layout.dbu))
    return db.Polygon.ellipse(db.Box(-size, -size, size, size), CIRCLE_POINTS)


def reached(layout, ties, radius):
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(disc(layout, radius))


def measure_latchup(layout, top):
    """Return (N+ areas outside NWell, ties, farthest distance in um or None, uncovered region)."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    contacts = region(layout, top, CONT)
    nplus = activ - psd - region(layout, top, NSD_BLOCK) - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)
    if nplus.is_empty():
        return 0, ties.count(), None, db.Region()
    if ties.is_empty():
        return nplus.count(), 0, float("inf"), nplus

    # find the farthest N+ point from any tie by bisection on the reach
    uncovered = nplus - reached(layout, ties, LU_B_REACH)
    low, high = 0.0, LU_B_REACH
    if not uncovered.is_empty():
        low, high = LU_B_REACH, 4 * LU_B_REACH
        if not (nplus - reached(layout, ties, high)).is_empty():
            return nplus.count(), ties.count(), float("inf"), uncovered
    while high - low > SEARCH_STEP:
        middle = (low + high) / 2
        if (nplus - reached(layout, ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return nplus.count(), ties.count(), high, uncovered


def wide_parts(metal, layout, width):
    half = int(round(width / 2 / layout.dbu))
    return metal.sized(-half).sized(half)


def measure_spacing(layout, top, layers, width, run, space):
    """Return (wide lines, closest neighbour in um or None, violations) over the given layers."""
    count = 0
    closest = None
    violations = 0
    window = int(round(max(4 * space, space + 1.0) / layout.dbu))
    limit = int(round(run / layout.dbu)) + 1
    for name in layers:
        metal = region(layout, top, METALS[name])
        wide = wide_parts(metal, layout, width)
        if wide.is_empty():
            continue
        count += wide.count()
        pairs = metal.separation_check(wide, window, False, db.Region.Projection, None, limit, None)
        for pair in pairs.each():
            distance = pair.distance() * layout.dbu
            if closest is None or distance < closest:
                closest = distance
            if distance < space - layout.dbu / 2:
                violations += 1
    return count, closest, violations


def check(path):
    """Measure one GDS; return the number of failed rules."""
    layout, top = load(path)
    name = pathlib.Path(path).name
    failed = 0

    # LU.b
    areas, ties, farthest, _ = measure_latchup(layout, top)
    if farthest is None:
        print(f"{name}: LU.b no N+ Activ outside NWell, {ties} substrate ties: pass")
    else:
        verdict = "pass" if farthest <= LU_B_REACH else "FAIL"
        failed += verdict != "pass"
        shown = "beyond 80" if farthest == float("inf") else f"{farthest:.2f}"
        print(f"{name}: LU.b {areas} N+ areas outside NWell, {ties} substrate ties, farthest N+ point "
              f"{shown} um from a tie (max {LU_B_REACH:g} um): {verdict}")

    # wide-line spacing
    for rule, layers, width, run, space in SPACING_RULES:
        count, closest, violations = measure_spacing(layout, top, layers, width, run, space)
        verdict = "FAIL" if violations else "pass"
        failed += bool(violations)
        near = "no neighbour within reach" if closest is None else f"closest neighbour {closest:.3f} um"
        print(f"{name}: {rule} {count} lines wider than {width:g} um on {'/'.join(layers)}, {near} over a run "
              f"above {run:g} um (min {space:g} um), {violations} violations: {verdict}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on drawn layouts.")
    parser.add_argument("gds", nargs="*", help="layouts to measure (default build/gds/*.gds)")
    args = parser.parse_args(argv)
    paths = args.gds or sorted(str(path) for path in (ROOT / "build" / "gds").glob("*.gds"))
    if not paths:
        print("kit_rules: no layout found in build/gds, run make layout first", file=sys.stderr)
        return 2
    failed = 0
    for path in paths:
        try:
            failed += check(path)
        except RuleError as error:
            print(f"kit_rules: {error}", file=sys.stderr)
            return 2
    print(f"kit_rules: {len(paths)} layouts, {failed} rules failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Own measurement of two SG13G2 rules on a GDS: latch-up tie distance (LU.b) and wide-metal spacing.

Run with the klayout module: $PYTHON_EXE scripts/layout_rules.py build/layout/lipcom_core.gds
"""

import sys

import klayout.db as db

# GDS layer numbers of the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0
TIE_STEP_UM = 0.5

# (layers, wider than um, parallel run above um, least space um)
SPACING_RULES = [
    (("Metal1",), 0.3, 1.0, 0.22),
    (("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    (("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    (("TopMetal2",), 5.0, 50.0, 5.0),
]


class RuleError(RuntimeError):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: top cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def tie_distance(layout, top):
    """LU.b: the farthest any N+ area in the substrate lies from a substrate tie.

    N+ is Activ outside pSD and nSD:block; the substrate is everything outside NWell and PWell:block;
    a tie is pSD Activ there. Returns (N+ area in um2, ties, farthest in um or None without N+).
    The distance is found by growing the ties in steps of TIE_STEP_UM with a 64-sided polygon
    inscribed in the circle, which errs towards a longer distance by at most 0.12 %. N+ with no tie
    at all gives infinity.
    """
    um = 1 / layout.dbu
    activ = region(layout, top, ACTIV)
    substrate = db.Region(top.bbox()).sized(int(TIE_REACH_UM * um)) - region(layout, top, NWELL) \
        - region(layout, top, PWELL_BLOCK)
    implant = region(layout, top, PSD)
    n_plus = (activ - implant - region(layout, top, NSD_BLOCK)) & substrate
    ties = (activ & implant) & substrate
    area = n_plus.area() / um ** 2
    if n_plus.is_empty():
        return area, ties.count(), None
    if ties.is_empty():
        return area, 0, float("inf")
    reach = TIE_STEP_UM
    while reach <= 2 * TIE_REACH_UM:
        radius = int(reach * um)
        disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 64)
        if (n_plus - ties.minkowski_sum(disc)).is_empty():
            return area, ties.count(), reach
        reach += TIE_STEP_UM
    return area, ties.count(), float("inf")


def wide_spacing(layout, top, layer, wider, run, space):
    """Space beside the parts of `layer` wider than `wider` over a parallel run above `run`.

    Returns (wide parts, smallest such space in um or None, violations). The wide parts come from
    an opening of the layer by half the width, so a line exactly `wider` wide is not wide.
    """
    um = 1 / layout.dbu
    metal = region(layout, top, METALS[layer]).merged()
    wide = metal.sized(-int(wider * um / 2)).sized(int(wider * um / 2))
    if wide.is_empty():
        return 0, None, 0
    projection = int(run * um) + 1
    near = metal.separation_check(wide, int((space + 5.0) * um), min_projection=projection)
    smallest = min((pair.distance() / um for pair in near.each()), default=None)
    violations = metal.separation_check(wide, int(round(space * um)), min_projection=projection)
    return wide.count(), smallest, violations.count()


def check(path):
    """Prints every measurement and returns the number of violations."""
    layout, top = load(path)
    failures = 0

    area, ties, farthest = tie_distance(layout, top)
    if farthest is None:
        print(f"LU.b: no N+ area outside a well in {top.name}")
    else:
        verdict = "pass" if farthest <= TIE_REACH_UM else "VIOLATION"
        failures += farthest > TIE_REACH_UM
        print(f"LU.b: {area:.1f} um2 of N+ outside wells, {ties} substrate ties, "
              f"farthest {farthest:.1f} um from a tie (at most {TIE_REACH_UM:g}): {verdict}")

    for layers, wider, run, space in SPACING_RULES:
        for layer in layers:
            count, smallest, violations = wide_spacing(layout, top, layer, wider, run, space)
            failures += violations
            seen = "none within reach" if smallest is None else f"smallest {smallest:.3f} um"
            verdict = "pass" if violations == 0 else f"{violations} VIOLATIONS"
            print(f"{layer} wider than {wider:g} um, run above {run:g} um: {count} wide parts, "
                  f"space {seen} (at least {space:g}): {verdict}")
    return failures


def main(argv):
    if len(argv) != 2:
        print("usage: layout_rules.py FILE.gds", file=sys.stderr)
        return 2
    try:
        failures = check(argv[1])
    except RuleError as error:
        print(f"layout rules failed: {error}", file=sys.stderr)
        return 2
    print(f"layout rules: {failures} violations")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

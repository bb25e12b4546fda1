# Latch-up and wide-metal spacing

import argparse
import math
import sys

import klayout.db as db

# Layers from the kit's rule_decks/layers_def.drc and sg13g2.map. N+ area (nact_fet) and
# substrate tie (ptap) are derived as the kit's KLayout deck derives them, and the rules
# are its LU.b, M1.e, M1.f, Mn.e, Mn.f and TM2.bR with the values of
# sg13g2_tech_default.json. LU.b is held more strictly than the deck holds it: every point
# of an N+ area must lie within 20 um of a tie, where the deck passes an area of which any
# part does.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Metal1": METALS["Metal1"]}

LU_B = 20.0

# Rule, layer, space (um), line wider than (um), parallel run above (um)
SPACING = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
]
for level in range(2, 6):
    SPACING += [(f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0), (f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0)]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

CIRCLE_POINTS = 64


class RuleError(Exception):
    pass


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disk(radius, dbu):
    # Inscribed polygon, so that a reach built from it never exceeds the radius
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(int(math.floor(radius * math.cos(angle) / dbu)),
                               int(math.floor(radius * math.sin(angle) / dbu))))
    return db.Polygon(points)


def reach(ties, radius, dbu):
    if radius <= 0:
        return ties.dup()
    return (ties.minkowski_sum(disk(radius, dbu)) + ties).merged()


def farthest(nplus, ties, dbu, limit):
    # Bisect on the radius that first covers every N+ point, to 0.01 um
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    low, high = 0.0, limit * 2
    while not (nplus - reach(ties, high, dbu)).is_empty():
        low, high = high, high * 2
        if high > 1e4:
            return math.inf
    while high - low > 0.01:
        middle = (low + high) / 2
        if (nplus - reach(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, cell):
    dbu = layout.dbu
    pwell = (db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL))
    digisub = region(layout, cell, DIGISUB)
    pwell -= digisub - digisub.sized(-1)
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nplus = ((activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell).merged()
    ties = (activ & psd & pwell).merged()

    # Report the worst, then judge at the rule's radius
    distance = farthest(nplus, ties, dbu, LU_B)
    uncovered = nplus - reach(ties, LU_B, dbu)
    shown = "no tie" if math.isinf(distance) else f"{distance:.2f} um"
    print(f"  LU.b: N+ areas {nplus.count()}, substrate ties {ties.count()}, "
          f"farthest N+ point from a tie {shown} (limit {LU_B:.2f} um)")
    failures = []
    for polygon in uncovered.each():
        box = polygon.bbox().to_dtype(dbu)
        failures.append(f"LU.b: N+ area beyond {LU_B:.0f} um of a tie at "
                        f"({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f})")
    return failures


def check_spacing(layout, cell, rule, name, space, width, run):
    dbu = layout.dbu
    metal = region(layout, cell, METALS[name]).merged()
    if name == "TopMetal2":
        metal -= region(layout, cell, IND)
    if metal.is_empty():
        print(f"  {rule}: no {name}")
        return []

    # Parts wider than the threshold, as the deck derives them
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        print(f"  {rule}: no {name} wider than {width} um")
        return []

    # Smallest space beside a wide part over a long enough run, looked for up to 4 times the rule
    # Shielding stays off, because a wide part's edge lies on its own line's edge, which
    # would shield it and hide the space between two wide lines.
    pairs = metal.separation_check(wide, int(round(4 * space / dbu)), min_projection=int(round(run / dbu)) + 1,
                                   shielded=False)
    distances = sorted((pair.distance() * dbu, pair) for pair in pairs.each())
    smallest = f"{distances[0][0]:.3f} um" if distances else f"none within {4 * space:.2f} um"
    print(f"  {rule}: {name} parts wider than {width} um {wide.count()}, "
          f"smallest space beside one over a run above {run} um {smallest} (rule {space} um)")
    failures = []
    for distance, pair in distances:
        if distance < space - dbu / 2:
            box = pair.bbox().to_dtype(dbu)
            failures.append(f"{rule}: {name} space {distance:.3f} um < {space} um at "
                            f"({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f})")
    return failures


def check_cell(layout, cell):
    print(f"{cell.name}:")
    for label, spec in REQUIRED.items():
        if layout.find_layer(*spec) is None or region(layout, cell, spec).is_empty():
            raise RuleError(f"{cell.name} has no {label} ({spec[0]}/{spec[1]})")
    failures = check_latchup(layout, cell)
    for rule, name, space, width, run in SPACING:
        failures += check_spacing(layout, cell, rule, name, space, width, run)
    return failures


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS")
    parser.add_argument("gds", nargs="?", default="build/layout/ikat_core.gds")
    parser.add_argument("--cell", action="append", help="cell to check (default: every top cell)")
    options = parser.parse_args()

    layout = db.Layout()
    try:
        layout.read(options.gds)
    except RuntimeError as error:
        print(f"rules: cannot read {options.gds}: {error}", file=sys.stderr)
        return 2
    if options.cell:
        cells = []
        for name in options.cell:
            if layout.cell(name) is None:
                print(f"rules: {options.gds} has no cell {name}", file=sys.stderr)
                return 2
            cells.append(layout.cell(name))
    else:
        cells = [layout.cell(index) for index in layout.each_top_cell()]
    if not cells:
        print(f"rules: {options.gds} holds no cell", file=sys.stderr)
        return 2

    failures = []
    try:
        for cell in cells:
            failures += [f"{cell.name}: {text}" for text in check_cell(layout, cell)]
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for text in failures:
        print(f"VIOLATION {text}")
    print(f"rules: {len(failures)} violations in {len(cells)} cells")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

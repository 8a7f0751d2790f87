"""Measure latch-up rule LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS."""

import argparse
import math
import sys

import klayout.db as db

# FEOL LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LU_B_REACH = 20.0  # um
DISK_POINTS = 256  # inscribed polygon, so a distance reads at most 1.5 nm high at 20 um

# WIDE-METAL RULES
# name, layer, GDS layer, wider than, run above, space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.begin_shapes(cell, index))


def to_dbu(layout, value):
    steps = value / layout.dbu
    if abs(steps - round(steps)) > 1e-6:
        raise LayoutError(f"{value} um is off the {layout.dbu} um grid")
    return round(steps)


def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
              for k in range(DISK_POINTS)]
    return db.Polygon(points)


def um_box(layout, box):
    dbox = box.to_dtype(layout.dbu)
    return f"({dbox.left:.3f}, {dbox.bottom:.3f})-({dbox.right:.3f}, {dbox.top:.3f})"


# LU.B
def lu_b_layers(layout, cell):
    """N+ Activ in PWell, contacted substrate ties and NMOS gates, derived as in the kit's DRC deck."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)
    digisub = shapes(layout, cell, DIGISUB)
    not_pwell = nwell + shapes(layout, cell, PWELL_BLOCK) + (digisub - digisub.sized(-1))

    nplus = activ - (psd + shapes(layout, cell, NSD_BLOCK)) - not_pwell
    ptap = (activ & psd) - not_pwell
    ties = ptap.interacting(shapes(layout, cell, CONT) & ptap)
    gates = (shapes(layout, cell, GATPOLY) & activ) - nwell
    return nplus, ties, gates


def lu_b(layout, cell):
    """Largest distance in um from any point of N+ to a tie, and the N+ parts out of reach."""
    nplus, ties, gates = lu_b_layers(layout, cell)
    if nplus.is_empty():
        if not gates.is_empty():
            raise LayoutError("NMOS gates outside NWell but no N+ Activ found")
        return None, []
    limit = to_dbu(layout, LU_B_REACH)
    if ties.is_empty():
        return math.inf, [polygon.bbox() for polygon in nplus.each()]

    # Smallest disk radius whose sweep of the ties covers every point of N+
    def outside(radius):
        return nplus - ties.minkowski_sum(disk(radius))

    extent = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(extent.width(), extent.height()) * 1.01) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if outside(middle).is_empty():
            high = middle
        else:
            low = middle
    out_of_reach = [polygon.bbox() for polygon in outside(limit).each()] if high > limit else []
    return high * layout.dbu, out_of_reach


# WIDE-METAL SPACING
def spacing(layout, cell, layer, width, run, space):
    """Smallest space in um beside a wide line (None without one in reach), and the violations."""
    metal = shapes(layout, cell, layer).merged()
    half = to_dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return False, None, []

    # Shielding stays off: the wide copy's edges lie on the metal's own edges and would hide
    # every pair between two wide lines.
    pairs = metal.separation_check(wide, 2 * to_dbu(layout, space), False, db.Metrics.Projection,
                                   None, to_dbu(layout, run) + 1, None, False)
    found = {}
    for pair in pairs.each():
        found.setdefault(str(pair.bbox()), (pair.distance(), pair.bbox()))
    if not found:
        return True, None, []
    limit = to_dbu(layout, space)
    violations = sorted((distance, box) for distance, box in found.values() if distance < limit)
    smallest = min(distance for distance, box in found.values())
    return True, smallest * layout.dbu, [(distance * layout.dbu, box) for distance, box in violations]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the single top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        largest, out_of_reach = lu_b(layout, cell)
        results = [(rule, spacing(layout, cell, *rule[2:])) for rule in SPACING_RULES]
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failed = False
    if largest is None:
        print("LU.b: no N+ Activ outside NWell")
    elif math.isinf(largest):
        print("LU.b: N+ Activ but no substrate tie")
    else:
        print(f"LU.b: largest distance from N+ to a substrate tie {largest:.3f} um, limit {LU_B_REACH:g} um")
    for box in out_of_reach:
        failed = True
        print(f"LU.b violation: N+ beyond {LU_B_REACH:g} um of a tie at {um_box(layout, box)}")

    for (name, layer, _, width, run, space), (has_wide, smallest, violations) in results:
        label = f"{name}: {layer} wider than {width:g} um, run above {run:g} um"
        if not has_wide:
            print(f"{label}: no wide line")
        elif smallest is None:
            print(f"{label}: no neighbour within {2 * space:g} um")
        else:
            print(f"{label}: smallest space {smallest:.3f} um, limit {space:g} um")
        for distance, box in violations:
            failed = True
            print(f"{name} violation: {layer} space {distance:.3f} um at {um_box(layout, box)}")

    print("FAIL" if failed else "PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# kit_rules.py    LU.b and wide-line spacing counts of drawn blocks
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import klayout.db as db

BLOCKS = ("osc_core", "osc_tail_dac", "osc_cap_bank", "osc_peak_detector", "osc_comparator",
          "osc_buffer")

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
ACTIV      = (1, 0)
PSD        = (14, 0)
NSD_BLOCK  = (7, 21)
NWELL      = (31, 0)
TIE_REACH  = 20.0

# metal, layer, wider than, run above, space (um)
WIDE_RULES = [
    ("Metal1",    (8, 0),    0.30,  1.0, 0.22),
    ("Metal1",    (8, 0),   10.00, 10.0, 0.60),
    ("Metal2",    (10, 0),   0.39,  1.0, 0.24),
    ("Metal2",    (10, 0),  10.00, 10.0, 0.60),
    ("Metal3",    (30, 0),   0.39,  1.0, 0.24),
    ("Metal3",    (30, 0),  10.00, 10.0, 0.60),
    ("Metal4",    (50, 0),   0.39,  1.0, 0.24),
    ("Metal4",    (50, 0),  10.00, 10.0, 0.60),
    ("Metal5",    (67, 0),   0.39,  1.0, 0.24),
    ("Metal5",    (67, 0),  10.00, 10.0, 0.60),
    ("TopMetal2", (134, 0),  5.00, 50.0, 5.00),
]


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path):
    """The layout and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable layout: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

def lu_b(layout, cell):
    """N+ pieces outside an n-well that lie partly beyond reach of every substrate tie."""
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    p_plus = region(layout, cell, PSD)
    n_plus = (activ - p_plus - region(layout, cell, NSD_BLOCK)) - nwell
    ties = (activ & p_plus) - nwell

    # The disk's corners lie on the 20 um circle, so the reach is never
    # overstated; it falls short by at most 0.01 um between corners.
    radius = round(TIE_REACH / layout.dbu)
    points = 128
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])
    reach = ties.minkowski_sum(disk).merged() if not ties.is_empty() else db.Region()
    return (n_plus - reach).merged().count()


def wide_space(layout, cell):
    """Edge pairs closer than the space that a wide line asks of its neighbours."""
    count = 0
    for _, layer, width, run, space in WIDE_RULES:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            continue
        half, run = round(width / 2 / layout.dbu), round(run / layout.dbu)
        beside_wide = metal.sized(-half).sized(half).sized(1)

        # A space check on the metal itself, filtered to the pairs with a wide
        # part along one edge. A check of the metal against its wide part
        # alone misses two wide lines, which shield each other there.
        pairs = metal.space_check(round(space / layout.dbu), False, db.Region.Euclidian, None, run + 1, None)
        count += sum(any(db.Edges([edge]).inside_part(beside_wide).length() > run for edge in (pair.first, pair.second))
                     for pair in pairs.each())
    return count


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def block_name(path):
    stem = Path(path).stem
    return stem[4:] if stem.startswith("osc_") else stem


def main(arguments):
    paths = arguments or [f"build/gds/{block}.gds" for block in BLOCKS]
    failed = False
    for path in paths:
        try:
            layout, cell = read(path)
            counts = {"lu_b": lu_b(layout, cell), "wide_space": wide_space(layout, cell)}
        except LayoutError as error:
            print(f"kit_rules: {error}", file=sys.stderr)
            failed = True
            continue
        for rule, count in counts.items():
            print(f"{rule}_{block_name(path)} = {count}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

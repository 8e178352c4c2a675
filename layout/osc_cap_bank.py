# ----------------------------------------------------------------------------
# osc_cap_bank.py    layout of the switched MIM capacitor bank
# ----------------------------------------------------------------------------
import klayout.db as db

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# One row per switched unit, mirrored about x = 0: tank_p on the left, tank_n on
# the right, the switch strip on the axis. Bit 0 sits at the bottom next to the
# pins. The fixed units ride above the switch strips, spread so that every bit
# has about the same share of them, because a fixed plate couples about 0.13 fF
# into the switched plate beside it.
ROW        = 4.2
BIT_ROWS   = {0: [0], 1: [1, 2], 2: [3, 4, 5, 6], 3: list(range(7, 15)),
              4: list(range(15, 31))}
FIXED_ROWS = [0, 2, 4, 5, 6, 8, 10, 11, 13, 14, 16, 18, 19, 21, 22, 24, 26, 27, 29, 30]
TRACK_X    = {4: -2.2, 3: -1.4, 2: -0.6, 1: 0.6, 0: 1.4}
TOP        = 31 * ROW
PIN_Y      = -3.0
PLANE_IN   = 0.82
PLANE_OUT  = 9.2

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("osc_cap_bank")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "nwell":   (31, 0),  "poly":    (5, 0),    "cont":    (6, 0),    "metal1":  (8, 0),
    "via1":    (19, 0),  "metal2":  (10, 0),   "via2":    (29, 0),   "metal3":  (30, 0),
    "via3":    (49, 0),  "metal4":  (50, 0),   "via4":    (66, 0),   "metal5":  (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "label1":  (8, 25),  "label3":  (30, 25),  "labeltop": (126, 25)}.items()}


def rect(layer, x1, y1, x2, y2, mirrored=True):
    """A box, and its mirror image about the axis unless told otherwise."""
    top.shapes(LAYERS[layer]).insert(db.DBox(x1, y1, x2, y2))
    if mirrored:
        top.shapes(LAYERS[layer]).insert(db.DBox(-x2, y1, -x1, y2))


def place(cell, x, y, mirrored=True):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    if mirrored:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90, -x, y)))


def via(layer, x, y):
    rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095, mirrored=False)


def label(layer, text, x, y):
    top.shapes(LAYERS[layer]).insert(db.DText(text, x, y))


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
mim   = layout.create_cell("cmim", "SG13_dev", {"w": "2.6u", "l": "2.6u"})
strip = layout.create_cell("nmos", "SG13_dev", {"w": "4.5u", "l": "0.13u", "ng": 3})
pull  = layout.create_cell("pmos", "SG13_dev", {"w": "0.15u", "l": "2u", "ng": 1})
ptap  = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
ntap  = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})

# ----------------------------------------------------------------------------
# Switched rows
# ----------------------------------------------------------------------------
# The strip's three fingers are pull-down, switch and pull-down, so the pulls
# share the switch's diffusions: vss | a | b | vss.
for bit, rows in BIT_ROWS.items():
    track = TRACK_X[bit]
    for row in rows:
        y = row * ROW

        # MIM pair and its bottom plate down to metal2
        place(mim, -8.2, y + 0.8)
        if row != rows[-1]:
            rect("metal5", -8.8, y + 4.0, -5.0, y + 4.4)
        for layer in ("via2", "via3", "via4"):
            via(layer, -5.3, y + 1.95)
            via(layer, 5.3, y + 1.95)
        rect("metal3", -5.45, y + 1.7, -5.15, y + 2.2)
        rect("metal4", -5.45, y + 1.7, -5.15, y + 2.2)
        rect("metal2", -5.6, y + 1.8, -0.15, y + 2.1)

        # switch strip and its gate
        place(strip, -0.915, y + 1.2, mirrored=False)
        rect("metal1", -0.36, y + 1.8, -0.15, y + 2.1)
        via("via1", -0.255, y + 1.95)
        via("via1", 0.255, y + 1.95)
        rect("poly", -0.575, y + 2.85, 0.575, y + 3.25, mirrored=False)
        rect("cont", -0.08, y + 2.97, 0.08, y + 3.13, mirrored=False)
        rect("metal1", -0.17, y + 2.92, 0.17, y + 3.2, mirrored=False)
        via("via1", 0.0, y + 3.05)

        # pull-ups, drain inward
        place(pull, -4.31, y + 1.8)
        rect("metal1", -1.9, y + 1.78, -1.57, y + 2.12)
        via("via1", -1.72, y + 1.95)
        via("via1", 1.72, y + 1.95)
        rect("poly", -3.09, y + 2.1, -2.79, y + 3.25)
        rect("cont", -3.02, y + 2.97, -2.86, y + 3.13)
        rect("metal1", -3.11, y + 2.92, -2.77, y + 3.2)
        via("via1", -2.94, y + 3.05)
        via("via1", 2.94, y + 3.05)

        # gate line onto the bit's track
        rect("metal2", -3.2, y + 2.9, 3.2, y + 3.2, mirrored=False)
        via("via2", track, y + 3.05)

        # substrate and well ties
        place(ptap, -0.39, y + 0.05, mirrored=False)
        rect("metal1", -0.88, y + 0.3, 0.88, y + 0.7, mirrored=False)
        place(ntap, -4.66, y + 0.3)
        rect("nwell", -4.9, y + 0.06, -1.26, y + 2.41)

    rect("metal3", track - 0.15, PIN_Y, track + 0.15, rows[-1] * ROW + 3.2, mirrored=False)
    label("label3", f"bank{bit}", track, PIN_Y + 0.3)

# ----------------------------------------------------------------------------
# Fixed units
# ----------------------------------------------------------------------------
# Each unit lies under its top plate's tank plane, and its bottom plate reaches
# across the gap to the other plane. The units face alternately from one fixed
# row to the next.
for index, row in enumerate(FIXED_ROWS):
    y = row * ROW
    flip = index % 2

    def span(x1, x2):
        return (-x2, -x1) if flip else (x1, x2)

    mim_left, _ = span(-3.38, -0.78)
    plate_left, plate_right = span(-3.98, 1.76)
    via_left, via_right = span(1.24, 1.66)
    top.insert(db.DCellInstArray(mim.cell_index(), db.DTrans(mim_left, y + 0.8)))
    rect("metal5", plate_left, y + 0.2, plate_right, y + 4.0, mirrored=False)
    for bottom in (1.2, 2.58):
        rect("topvia1", via_left, y + bottom, via_right, y + bottom + 0.42, mirrored=False)

# ----------------------------------------------------------------------------
# Rails, tank planes and pins
# ----------------------------------------------------------------------------
rect("metal1", -0.88, -1.0, -0.65, TOP)
rect("metal1", -4.31, -2.0, -4.01, TOP)
rect("metal1", -4.31, -2.0, 4.31, -1.7, mirrored=False)
rect("topmetal1", -PLANE_OUT, PIN_Y, -PLANE_IN, TOP)

label("label1", "vss", -0.765, -0.8)
label("label1", "vdd", 0.0, -1.85)
label("labeltop", "tank_p", -5.0, PIN_Y + 1.0)
label("labeltop", "tank_n", 5.0, PIN_Y + 1.0)

layout.write(output)

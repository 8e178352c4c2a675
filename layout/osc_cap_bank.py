# ----------------------------------------------------------------------------
# osc_cap_bank.py    layout of the switched MIM capacitor bank
# ----------------------------------------------------------------------------
import klayout.db as db

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# One row per switched unit, mirrored about x = 0: tank_p on the left, tank_n on
# the right, each bit's switch strip on the axis beside its rows. Bit 0 sits at
# the bottom next to the pins. The fixed units ride above the switch strips,
# spread so that every bit has about the same share of them, because a fixed
# plate couples about 0.13 fF into the switched plate beside it.
ROW        = 4.2
BIT_ROWS   = {0: [0], 1: [1, 2], 2: [3, 4, 5, 6], 3: list(range(7, 15)),
              4: list(range(15, 31))}
FIXED_ROWS = list(range(0, 31, 2))
TRACK_X    = {4: -2.2, 3: -1.4, 2: -0.6, 1: 0.6, 0: 1.4}
TOP        = 31 * ROW
PIN_Y      = -3.0
PLANE_IN   = 0.82
PLANE_OUT  = 9.2

# per unit: switch and pull-down finger, pull-up width (um)
SWITCH_UNIT = 1.5
PULL_UNIT   = 0.15

# MIM unit side and the bottom plate's margin around it (um); the sizes
# follow ip/write_bank.py
MIM        = 2.68
PLATE      = 0.6

# offsets in a bit's first row: gate line, strip start, row wire
GATE_Y     = 0.3
STRIP_Y    = 0.73
WIRE_Y     = 1.95

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("osc_cap_bank")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "activ":   (1, 0),   "nwell":   (31, 0),   "poly":      (5, 0),    "cont":     (6, 0),
    "metal1":  (8, 0),   "via1":    (19, 0),   "metal2":    (10, 0),   "via2":     (29, 0),
    "metal3":  (30, 0),  "via3":    (49, 0),   "metal4":    (50, 0),   "via4":     (66, 0),
    "metal5":  (67, 0),  "topvia1": (125, 0),  "topmetal1": (126, 0),
    "label1":  (8, 25),  "label3":  (30, 25),  "labeltop":  (126, 25)}.items()}


def rect(layer, x1, y1, x2, y2, mirrored=True):
    """A box, and its mirror image about the axis unless told otherwise."""
    top.shapes(LAYERS[layer]).insert(db.DBox(x1, y1, x2, y2))
    if mirrored:
        top.shapes(LAYERS[layer]).insert(db.DBox(-x2, y1, -x1, y2))


def place(cell, x, y, mirrored=True):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    if mirrored:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90, -x, y)))


def via(layer, x, y, mirrored=False):
    rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095, mirrored)


def label(layer, text, x, y):
    top.shapes(LAYERS[layer]).insert(db.DText(text, x, y))


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
mim  = layout.create_cell("cmim", "SG13_dev", {"w": f"{MIM:g}u", "l": f"{MIM:g}u"})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})

# ----------------------------------------------------------------------------
# Switched rows
# ----------------------------------------------------------------------------
for bit, rows in BIT_ROWS.items():
    track = TRACK_X[bit]
    for row in rows:
        y = row * ROW

        # MIM pair and its bottom plate down to the row wire
        place(mim, -5.6 - MIM, y + 0.8)
        if row != rows[-1]:
            rect("metal5", -8.8, y + 4.0, -5.0, y + 4.4)
        for layer in ("via2", "via3", "via4"):
            via(layer, -5.3, y + WIRE_Y, mirrored=True)
        rect("metal3", -5.45, y + 1.7, -5.15, y + 2.2)
        rect("metal4", -5.45, y + 1.7, -5.15, y + 2.2)
        rect("metal2", -5.6, y + 1.8, -0.15, y + 2.1)

        # substrate tie, clear of the first row's n-well
        if row != rows[0]:
            place(ptap, -2.0, y + 0.05)
            rect("metal1", -1.86, y + 0.3, -0.65, y + 0.6)

    # ------------------------------------------------------------------------
    # Switch strip
    # ------------------------------------------------------------------------
    # One PCell of three fingers, vss | a | b | vss: the outer fingers are the
    # pull-downs and share the switch's diffusions. Each finger is one wide
    # device rather than many 1.5 um ones, because Magic extracts a device per
    # finger and the whole-circuit run simulates every one of them.
    base = rows[0] * ROW
    finger = SWITCH_UNIT * len(rows)
    strip = layout.create_cell("nmos", "SG13_dev",
                               {"w": f"{3 * finger:g}u", "l": "0.13u", "ng": 3})
    place(strip, -0.915, base + STRIP_Y, mirrored=False)

    # Each side's metal2 rail runs past the finger to the bit's last row wire,
    # so every unit reaches the switch on metal2 rather than on thin metal1.
    rect("metal1", -0.36, base + STRIP_Y, -0.15, base + STRIP_Y + finger)
    rail_top = max(rows[-1] * ROW + 2.1, base + STRIP_Y + finger)
    rect("metal2", -0.53, base + STRIP_Y, -0.15, rail_top)
    steps = int((finger - 0.3) / 0.5) + 1
    for index in range(steps):
        via("via1", -0.255, base + STRIP_Y + 0.15 + 0.095 + index * 0.5, mirrored=True)

    # gate bar below the fingers
    rect("poly", -0.575, base + 0.1, 0.575, base + STRIP_Y - 0.15, mirrored=False)
    rect("cont", -0.08, base + GATE_Y - 0.08, 0.08, base + GATE_Y + 0.08, mirrored=False)
    rect("metal1", -0.17, base + GATE_Y - 0.14, 0.17, base + GATE_Y + 0.14, mirrored=False)
    via("via1", 0.0, base + GATE_Y)

    # ------------------------------------------------------------------------
    # Pull-ups
    # ------------------------------------------------------------------------
    # One long PMOS a side in the bit's first row, drain inward onto the row
    # wire, its width grown with the unit count like the strip's.
    width = PULL_UNIT * len(rows)
    height = max(width, 0.3)
    pull = layout.create_cell("pmos", "SG13_dev", {"w": f"{width:g}u", "l": "2u", "ng": 1})
    pull_y = base + WIRE_Y - height / 2
    place(pull, -4.31, pull_y)
    rect("metal1", -1.91, base + 1.78, -1.57, base + 2.12)
    via("via1", -1.74, base + WIRE_Y, mirrored=True)

    rect("poly", -3.09, base + 0.1, -2.79, pull_y - 0.05)
    rect("cont", -3.02, base + GATE_Y - 0.08, -2.86, base + GATE_Y + 0.08)
    rect("metal1", -3.11, base + GATE_Y - 0.14, -2.77, base + GATE_Y + 0.14)
    via("via1", -2.94, base + GATE_Y, mirrored=True)

    # The well tie is drawn here rather than taken from ntap1, whose drawn
    # nBuLay lies within 1.5 um of the buried layer that the kit generates
    # under bit 4's well (NBL.a, NBL.b). Its well tab overlaps the PMOS well.
    tie_y = pull_y - 1.55
    rect("nwell", -4.9, tie_y - 0.24, -3.42, tie_y + 1.24)
    rect("activ", -4.66, tie_y, -3.66, tie_y + 1.0)
    rect("metal1", -4.58, tie_y + 0.03, -3.74, tie_y + 0.97)
    for column in range(3):
        for line in range(3):
            x, y = -4.58 + 0.34 * column, tie_y + 0.08 + 0.34 * line
            rect("cont", x, y, x + 0.16, y + 0.16)

    # gate line onto the bit's track
    rect("metal2", -3.2, base + GATE_Y - 0.15, 3.2, base + GATE_Y + 0.15, mirrored=False)
    via("via2", track, base + GATE_Y)
    rect("metal3", track - 0.15, PIN_Y, track + 0.15, base + GATE_Y + 0.2, mirrored=False)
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

    mim_left, _ = span(-0.78 - MIM, -0.78)
    plate_left, plate_right = span(-0.78 - MIM - PLATE, 1.76)
    via_left, via_right = span(1.24, 1.66)
    top.insert(db.DCellInstArray(mim.cell_index(), db.DTrans(mim_left, y + 0.8)))
    rect("metal5", plate_left, y + 0.8 - PLATE, plate_right, y + 0.8 + MIM + PLATE,
         mirrored=False)
    for bottom in (1.2, 2.58):
        rect("topvia1", via_left, y + bottom, via_right, y + bottom + 0.42, mirrored=False)

# ----------------------------------------------------------------------------
# Rails, tank planes and pins
# ----------------------------------------------------------------------------
rect("metal1", -0.88, -1.0, -0.65, TOP)
rect("metal1", -0.88, -1.0, 0.88, -0.7, mirrored=False)
rect("metal1", -4.31, -2.0, -4.01, TOP)
rect("metal1", -4.31, -2.0, 4.31, -1.7, mirrored=False)
rect("topmetal1", -PLANE_OUT, PIN_Y, -PLANE_IN, TOP)

label("label1", "vss", -0.765, -0.8)
label("label1", "vdd", 0.0, -1.85)
label("labeltop", "tank_p", -5.0, PIN_Y + 1.0)
label("labeltop", "tank_n", 5.0, PIN_Y + 1.0)

layout.write(output)

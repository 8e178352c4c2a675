# ----------------------------------------------------------------------------
# osc_core.py    layout of the cross-coupled pair
# ----------------------------------------------------------------------------
import pya

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
# A is XM1S0 to XM1S2 (drain tank_p, gate tank_n), B is XM2S0 to XM2S2
# (drain tank_n, gate tank_p), and "-" is an empty slot.
ORDER         = "ABB-AAB"
SEGMENT       = {"w": "30u", "l": "0.13u", "ng": "3"}
DUMMY         = {"w": "10u", "l": "0.13u", "ng": "1"}
SEGMENT_WIDTH = 1.83
DUMMY_WIDTH   = 0.81
GAP           = 0.60
HEIGHT        = 10.00

# columns of a segment, from its left edge
SOURCES       = (0.15, 1.17)
DRAINS        = (0.66, 1.68)
GATE_TAP      = 1.17

# rows, bottom to top
TAIL_BUS      = (-1.20, -0.40)
GATE_STRAP    = (10.18, 10.50)
SHIELD_LOW    = (10.90, 11.30)
BUS_P         = (11.80, 12.40)
BUS_N         = (12.90, 13.50)
SHIELD_TOP    = (14.00, 14.40)
TAP_BOTTOM    = (-2.60, -2.00)
TAP_TOP       = (15.00, 15.60)
TAP_SIDE      = 0.60
TAP_CLEAR     = 1.20

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("osc_core")

POLY, CONT        = layout.layer(5, 0), layout.layer(6, 0)
METAL1, VIA1      = layout.layer(8, 0), layout.layer(19, 0)
METAL2, VIA2      = layout.layer(10, 0), layout.layer(29, 0)
METAL3            = layout.layer(30, 0)
TEXT = {METAL1: layout.layer(8, 25), METAL2: layout.layer(10, 25), METAL3: layout.layer(30, 25)}


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(TEXT[layer]).insert(pya.DText(text, x, y))


def place(cell, x, mirrored=False):
    if mirrored:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90, x, 0)))
    else:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, 0)))


segment = layout.create_cell("nmos", "SG13_dev", SEGMENT)
dummy = layout.create_cell("nmos", "SG13_dev", DUMMY)

# ----------------------------------------------------------------------------
# Pair segments
# ----------------------------------------------------------------------------
# No row of six segments, three a side, has a common centroid, so the centre
# slot stays empty and ABB-AAB puts both centroids on it. The right half is
# the left one mirrored, in which every second segment is flipped, so that
# neighbours face drain to drain (always one A and one B) or source to source.
first = DUMMY_WIDTH + GAP
pitch = SEGMENT_WIDTH + GAP
centre = len(ORDER) // 2
via_rows = [0.40 + 0.60 * k for k in range(16)]

for index, role in enumerate(ORDER):
    if role == "-":
        continue
    left = first + index * pitch
    mirrored = index % 2 == (1 if index < centre else 0)
    place(segment, left + SEGMENT_WIDTH if mirrored else left, mirrored)

    def at(column):
        return left + (SEGMENT_WIDTH - column if mirrored else column)

    drain_bus, gate_bus = (BUS_P, BUS_N) if role == "A" else (BUS_N, BUS_P)

    # sources down to the tail bus
    for column in SOURCES:
        x = at(column)
        box(METAL1, x - 0.13, 0, x + 0.13, HEIGHT)
        box(METAL2, x - 0.13, TAIL_BUS[0], x + 0.13, HEIGHT - 0.10)
        for y in via_rows:
            square(VIA1, x, y, 0.19)

    # drains up to their bus, every stub as long as the rest
    for column in DRAINS:
        x = at(column)
        box(METAL1, x - 0.13, 0, x + 0.13, HEIGHT)
        box(METAL2, x - 0.13, 0.20, x + 0.13, BUS_N[1])
        for y in via_rows:
            square(VIA1, x, y, 0.19)
        square(VIA2, x, sum(drain_bus) / 2, 0.19)

    # gate strap and its stub
    strap = sum(GATE_STRAP) / 2
    box(POLY, at(0.34), GATE_STRAP[0], at(1.49), GATE_STRAP[1])
    for column in DRAINS[0], GATE_TAP:
        square(CONT, at(column), strap, 0.16)
    box(METAL1, at(0.50), GATE_STRAP[0] + 0.02, at(1.33), GATE_STRAP[1] - 0.02)
    x = at(GATE_TAP)
    square(VIA1, x, strap, 0.19)
    box(METAL2, x - 0.13, GATE_STRAP[0] + 0.01, x + 0.13, BUS_N[1])
    square(VIA2, x, sum(gate_bus) / 2, 0.19)

row_end = first + len(ORDER) * pitch - GAP
pair_left, pair_right = first, row_end

# ----------------------------------------------------------------------------
# End dummies
# ----------------------------------------------------------------------------
# Every terminal goes to the bottom tap row through one Metal1 plate.
for left in (0.0, row_end + GAP):
    place(dummy, left)
    box(POLY, left + 0.25, -0.52, left + 0.56, -0.18)
    square(CONT, left + 0.405, -0.36, 0.16)
    box(METAL1, left + 0.02, TAP_BOTTOM[0], left + 0.79, 0.05)

outer_left, outer_right = -TAP_CLEAR - TAP_SIDE, row_end + GAP + DUMMY_WIDTH + TAP_CLEAR + TAP_SIDE

# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------
box(METAL2, pair_left, TAIL_BUS[0], pair_right, TAIL_BUS[1])
box(METAL3, pair_left, BUS_P[0], pair_right, BUS_P[1])
box(METAL3, pair_left, BUS_N[0], pair_right, BUS_N[1])

# vss shields on both outer sides, so each tank bus has one tank and one
# vss neighbour at the same spacing
for low, high in (SHIELD_LOW, SHIELD_TOP):
    box(METAL3, outer_left, low, outer_right, high)
    for x in (outer_left + TAP_SIDE / 2, outer_right - TAP_SIDE / 2):
        square(VIA1, x, (low + high) / 2, 0.19)
        square(METAL2, x, (low + high) / 2, 0.40)
        square(VIA2, x, (low + high) / 2, 0.19)

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------
# A ring of four ptap1 strips. They stand 0.4 um apart rather than overlap,
# because the contacts of two overlapping strips would break the contact
# spacing.
width = outer_right - outer_left
side = TAP_TOP[0] - TAP_BOTTOM[1] - 0.80
strip = layout.create_cell("ptap1", "SG13_dev", {"w": f"{width:.2f}u", "l": "0.6u"})
post = layout.create_cell("ptap1", "SG13_dev", {"w": f"{TAP_SIDE:.2f}u", "l": f"{side:.2f}u"})
top.insert(pya.DCellInstArray(strip.cell_index(), pya.DTrans(outer_left, TAP_BOTTOM[0])))
top.insert(pya.DCellInstArray(strip.cell_index(), pya.DTrans(outer_left, TAP_TOP[0])))
for x in (outer_left, outer_right - TAP_SIDE):
    top.insert(pya.DCellInstArray(post.cell_index(), pya.DTrans(x, TAP_BOTTOM[1] + 0.40)))
    box(METAL1, x, TAP_BOTTOM[0], x + TAP_SIDE, TAP_TOP[1])
box(METAL1, outer_left, TAP_BOTTOM[0], outer_right, TAP_BOTTOM[1])
box(METAL1, outer_left, TAP_TOP[0], outer_right, TAP_TOP[1])

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
middle = (pair_left + pair_right) / 2
label(METAL3, "tank_p", middle, sum(BUS_P) / 2)
label(METAL3, "tank_n", middle, sum(BUS_N) / 2)
label(METAL2, "tail", middle, sum(TAIL_BUS) / 2)
label(METAL1, "vss", middle, sum(TAP_BOTTOM) / 2)

layout.write(output)

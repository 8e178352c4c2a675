# ----------------------------------------------------------------------------
# osc_buffer.py    layout of the LO buffer pair
# ----------------------------------------------------------------------------
import klayout.db as db

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# The right half is the left one mirrored about x = 0, the tank's axis. The
# left half holds XMN (gate tank_p, drain lo_n), the right half XMP. The tank
# lines enter at the bottom edge and run up to the gates, and lo leaves at the
# top edge from the drain, because the LO has the least margin. Each half has
# its gain device and switch in one column beside the axis, its folded load
# above the bypass capacitor, and its sink rows under the capacitor.

# device sizes, from ip/osc_buffer.spice
GAIN       = {"w": "10u", "l": "0.13u", "ng": 2}
SWITCH     = {"w": "10u", "l": "0.13u", "ng": 2}
SINK_ROW   = {"w": "7u",  "l": "2u",    "ng": 7}
SINK_ROWS  = 4
LOAD_W     = 0.5
LOAD_L     = 142.0
SEGMENTS   = 5
BYPASS     = 26.0

# device column
DEVICE_X   = -4.0
SWITCH_Y   = 25.6
GAIN_Y     = 32.3
FINGER     = 5.0
SOURCES    = (0.15, 1.17)
DRAIN      = 0.66
GATE_TAP   = 1.70
S_BAR_Y    = 31.0
K_BAR_Y    = 24.6

# load array, strips top to bottom: dummy, five segments, dummy
LOAD_X     = -4.8
LOAD_TOP   = 38.65
LOAD_PITCH = 1.0
VDDH_X     = -34.25

# bypass capacitor and the sink rows under it
MIM_X      = -32.6
MIM_Y      = 4.5
STACK_AT   = (-5.0, 29.0)
SINK_X     = -28.08
SINK_Y     = 6.0
ROW_PITCH  = 4.8
TIE_LEFT   = -31.3
TIE_RIGHT  = -9.0
VSS_X      = (-31.3, -30.5)
NBIAS_X    = -29.5
K_X        = -10.5
PLATE_TIES = (9.85, 19.45)

# buses along the bottom edge
VSS_Y      = (0.3, 0.9)
NBIAS_Y    = 1.55
EN_Y       = 2.55
VDDH_Y     = (1.0, 2.6)
TOP        = 40.0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("osc_buffer")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "poly":    (5, 0),   "cont":    (6, 0),    "metal1":    (8, 0),    "via1":     (19, 0),
    "metal2":  (10, 0),  "via2":    (29, 0),   "metal3":    (30, 0),   "via3":     (49, 0),
    "metal4":  (50, 0),  "via4":    (66, 0),   "metal5":    (67, 0),   "topvia1":  (125, 0),
    "topmetal1": (126, 0), "extblock": (111, 0),
    "label1":  (8, 25),  "label2":  (10, 25),  "label3":    (30, 25),  "label4":   (50, 25),
    "label5":  (67, 25)}.items()}


def rect(layer, x1, y1, x2, y2, mirrored=True):
    """A box, and its mirror image about the axis unless told otherwise."""
    top.shapes(LAYERS[layer]).insert(db.DBox(x1, y1, x2, y2))
    if mirrored:
        top.shapes(LAYERS[layer]).insert(db.DBox(-x2, y1, -x1, y2))


def square(layer, x, y, size, mirrored=True):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, mirrored)


def place(cell, trans):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90) * trans))


def via1(x, y):
    square("metal1", x, y, 0.29)
    square("via1", x, y, 0.19)
    square("metal2", x, y, 0.29)


def via2(x, y):
    square("via2", x, y, 0.19)
    square("metal3", x, y, 0.29)


def stack(x, y, layers):
    for layer in layers:
        square(layer, x, y, 0.19 if layer.startswith("via") else 0.6)


def label(layer, text, x, y):
    top.shapes(LAYERS[layer]).insert(db.DText(text, x, y))


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
gain   = layout.create_cell("nmos", "SG13_dev", GAIN)
switch = layout.create_cell("nmos", "SG13_dev", SWITCH)
sink   = layout.create_cell("nmos", "SG13_dev", SINK_ROW)
load   = layout.create_cell("rsil", "SG13_dev", {"w": f"{LOAD_W:g}u", "l": f"{LOAD_L / SEGMENTS:g}u"})
bypass = layout.create_cell("cmim", "SG13_dev", {"w": f"{BYPASS:g}u", "l": f"{BYPASS:g}u"})
tie_width = TIE_RIGHT - TIE_LEFT
row_tie   = layout.create_cell("ptap1", "SG13_dev", {"w": f"{tie_width:.2f}u", "l": "0.6u"})
edge_tie  = layout.create_cell("ptap1", "SG13_dev", {"w": f"{-2 * TIE_LEFT:.2f}u", "l": "0.6u"})

# ----------------------------------------------------------------------------
# Gain device and switch
# ----------------------------------------------------------------------------
# Both have their sources (node s) on the outer diffusion columns, which run
# straight down on Metal1 alone, because Metal2 over them would couple s into
# the drain between them. The switch's middle column is node k. Each gate
# strap runs below its device and is contacted on the axis side, clear of the
# columns.
for cell, y in ((switch, SWITCH_Y), (gain, GAIN_Y)):
    place(cell, db.DTrans(DEVICE_X, y))
    rect("poly", DEVICE_X + 0.34, y - 0.50, DEVICE_X + GATE_TAP + 0.15, y - 0.18)
    square("cont", DEVICE_X + GATE_TAP, y - 0.34, 0.16)
    via1(DEVICE_X + GATE_TAP, y - 0.34)
    rect("metal1", DEVICE_X + GATE_TAP, y - 0.485, DEVICE_X + GATE_TAP + 0.30, y - 0.195)
    rect("metal2", DEVICE_X + GATE_TAP, y - 0.485, DEVICE_X + GATE_TAP + 0.50, y - 0.195)

for column in SOURCES:
    x = DEVICE_X + column
    rect("metal1", x - 0.08, SWITCH_Y, x + 0.08, GAIN_Y)
rect("metal1", DEVICE_X + SOURCES[0] - 0.08, S_BAR_Y - 0.15, DEVICE_X + SOURCES[1] + 0.08, S_BAR_Y + 0.15)

# node k down from the switch's middle column and out to the sink rows
x = DEVICE_X + DRAIN
rect("metal1", x - 0.13, SWITCH_Y, x + 0.13, SWITCH_Y + FINGER)
for step in range(8):
    square("via1", x, SWITCH_Y + 0.35 + 0.6 * step, 0.19)
rect("metal2", x - 0.13, K_BAR_Y - 0.15, x + 0.13, SWITCH_Y + FINGER)
rect("metal2", K_X - 0.15, K_BAR_Y - 0.15, x + 0.13, K_BAR_Y + 0.15)

# switch gates to one en line on the axis, gain gates straight down to the
# tank pins on Metal5, which puts the least capacitance on the tank
gate_x = DEVICE_X + GATE_TAP
rect("metal2", gate_x - 0.145, SWITCH_Y - 0.49, 0.0, SWITCH_Y - 0.19)
rect("metal2", -0.15, EN_Y - 0.15, 0.15, SWITCH_Y - 0.19, mirrored=False)
stack(gate_x, GAIN_Y - 0.34, ("via2", "metal3", "via3", "metal4", "via4"))
rect("metal5", gate_x - 0.15, 0.0, gate_x + 0.15, GAIN_Y - 0.19)

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------
# Five equal segments in series, lo on the axis end of the first, vddh on the
# outer end of the last, with a dummy strip above and below. Each dummy's two
# heads are joined along its outer side and taken to vddh.
segment_l = LOAD_L / SEGMENTS
outer_x = LOAD_X - segment_l
strips = [LOAD_TOP - LOAD_PITCH * k for k in range(SEGMENTS + 2)]
for y in strips:
    place(load, db.DTrans(db.DTrans.R90, LOAD_X, y))

# The strips stand closer than the EXTBlock space, so one block covers them.
rect("extblock", LOAD_X - segment_l - 0.53, strips[-1] - 0.18, LOAD_X + 0.53, strips[0] + 0.68)


def head(x, y):
    return (x + 0.07, y + 0.02, x + 0.33, y + 0.48)


def outer_head(y):
    return head(outer_x - 0.40, y)


segments = strips[1:-1]
for k in range(SEGMENTS - 1):
    x1, y1, x2, _ = head(LOAD_X, segments[k + 1]) if k % 2 else outer_head(segments[k + 1])
    rect("metal1", x1, y1, x2, segments[k] + 0.48)

for y, side in ((strips[0], 1), (strips[-1], -1)):
    edge = y + 0.25 + side * 0.75
    for x in (outer_x - 0.40, LOAD_X):
        x1, _, x2, _ = head(x, y)
        rect("metal1", x1, min(edge, y + 0.25), x2, max(edge, y + 0.25))
    rect("metal1", outer_x - 0.33, edge - 0.15, LOAD_X + 0.33, edge + 0.15)

for y in (strips[0], segments[-1], strips[-1]):
    rect("metal1", VDDH_X - 0.145, y + 0.11, outer_x - 0.07, y + 0.39)
    via1(VDDH_X, y + 0.25)
rect("metal2", VDDH_X - 0.15, VDDH_Y[0], VDDH_X + 0.15, strips[0] + 0.4)

# drain to the first segment, then up to the lo pin
drain_x = DEVICE_X + DRAIN
lo_y = segments[0] + 0.25
rect("metal1", drain_x - 0.08, GAIN_Y, drain_x + 0.08, lo_y + 0.15)
rect("metal1", LOAD_X + 0.07, lo_y - 0.15, drain_x + 0.08, lo_y + 0.15)
via1(drain_x, lo_y)
rect("metal2", drain_x - 0.15, lo_y, drain_x + 0.15, TOP)

# ----------------------------------------------------------------------------
# Bypass capacitor
# ----------------------------------------------------------------------------
# Top plate (node s) out to a via stack beside the switch, bottom plate down
# to two of the sink ties.
place(bypass, db.DTrans(MIM_X, MIM_Y))
stack_x, stack_y = STACK_AT
rect("topmetal1", MIM_X + BYPASS - 1.0, stack_y - 0.82, stack_x + 0.8, stack_y + 0.82)
square("topvia1", stack_x, stack_y, 0.42)
square("metal5", stack_x, stack_y, 0.62)
stack(stack_x, stack_y, ("via4", "metal4", "via3", "metal3", "via2", "metal2", "via1", "metal1"))
rect("metal1", stack_x, stack_y - 0.15, DEVICE_X + SOURCES[0], stack_y + 0.15)

plate_x = sum(VSS_X) / 2
for y in PLATE_TIES:
    stack(plate_x, y, ("via4", "metal4", "via3", "metal3", "via2", "metal2", "via1"))

# ----------------------------------------------------------------------------
# Sink rows
# ----------------------------------------------------------------------------
# Fingers of the DAC unit's width, so that the copy carries no narrow-width
# error. Even diffusion columns are sources onto the tie below, odd ones
# drains onto a Metal2 track over the row.
fingers = int(SINK_ROW["ng"])
for row in range(SINK_ROWS + 1):
    y0 = SINK_Y + row * ROW_PITCH
    place(row_tie, db.DTrans(TIE_LEFT, y0 - 1.3))
    rect("metal1", TIE_LEFT, y0 - 1.3, TIE_RIGHT, y0 - 0.7)
    if row == SINK_ROWS:
        break

    place(sink, db.DTrans(SINK_X, y0))
    for column in range(fingers + 1):
        x = SINK_X + 0.15 + 2.38 * column
        if column % 2 == 0:
            rect("metal1", x - 0.08, y0 - 0.7, x + 0.08, y0)
        else:
            via1(x, y0 + 0.5)
    rect("metal2", SINK_X + 2.38 + 0.15 - 0.145, y0 + 0.35, K_X + 0.15, y0 + 0.65)

    for column in range(fingers):
        x = SINK_X + 0.34 + 2.38 * column
        rect("poly", x, y0 + 1.18, x + 2.0, y0 + 1.4)
    rect("poly", SINK_X - 1.0, y0 + 1.4, SINK_X + 0.34 + 2.38 * (fingers - 1) + 2.0, y0 + 1.8)
    square("cont", SINK_X - 0.85, y0 + 1.6, 0.16)
    rect("metal1", NBIAS_X - 0.145, y0 + 1.455, SINK_X - 0.70, y0 + 1.745)
    via1(NBIAS_X, y0 + 1.6)

last_row = SINK_Y + (SINK_ROWS - 1) * ROW_PITCH
rect("metal2", K_X - 0.15, SINK_Y + 0.35, K_X + 0.15, K_BAR_Y + 0.15)
rect("metal2", NBIAS_X - 0.15, NBIAS_Y - 0.15, NBIAS_X + 0.15, last_row + 1.75)
rect("metal1", VSS_X[0], VSS_Y[0] - 0.05, VSS_X[1], SINK_Y + SINK_ROWS * ROW_PITCH - 0.7)

# ----------------------------------------------------------------------------
# Buses and ports
# ----------------------------------------------------------------------------
top.insert(db.DCellInstArray(edge_tie.cell_index(), db.DTrans(TIE_LEFT, VSS_Y[0])))
rect("metal1", TIE_LEFT, VSS_Y[0] - 0.05, -TIE_LEFT, VSS_Y[1] + 0.05, mirrored=False)
rect("metal2", NBIAS_X - 0.15, NBIAS_Y - 0.15, -NBIAS_X + 0.15, NBIAS_Y + 0.15, mirrored=False)
rect("metal4", VDDH_X - 0.3, VDDH_Y[0], -VDDH_X + 0.3, VDDH_Y[1], mirrored=False)
stack(VDDH_X, sum(VDDH_Y) / 2, ("via2", "metal3", "via3"))

label("label5", "tank_p", gate_x, 0.3)
label("label5", "tank_n", -gate_x, 0.3)
label("label2", "lo_n", drain_x, TOP - 0.2)
label("label2", "lo_p", -drain_x, TOP - 0.2)
label("label2", "nbias", 0.0, NBIAS_Y)
label("label2", "en", 0.0, EN_Y)
label("label4", "vddh", 0.0, sum(VDDH_Y) / 2)
label("label1", "vss", 0.0, sum(VSS_Y) / 2)

layout.write(output)

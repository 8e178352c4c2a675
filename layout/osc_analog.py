# ----------------------------------------------------------------------------
# osc_analog.py    layout and abstract of the analog macro
# ----------------------------------------------------------------------------
import os

import klayout.db as db

# ----------------------------------------------------------------------------
# Power-down devices
# ----------------------------------------------------------------------------
# kind, width, length (um), fingers, from ip/osc_analog.spice
POWER_DOWN = {
    "XMpd_iref":  ("nmos", 8.0, 0.13, 2),
    "XMpd_nbias": ("nmos", 1.0, 0.13, 1),
    "XMkick":     ("nmos", 4.0, 0.5, 1),
    "XMsense":    ("nmos", 4.0, 2.0, 1),
    "XMkick_off": ("nmos", 0.5, 0.13, 1),
    "XMload":     ("pmos", 0.3, 10.0, 1),
}

# device, left of its active from the row's start, left and right diffusion nets, gate net
DEVICES = [("XMpd_iref",  0.0,  "iref",  "iref_dac", "pd_n"),
           ("XMpd_nbias", 1.9,  "vss",   "nbias",    "pd"),
           ("XMkick",     3.8,  "nbias", "vddh",     "kick"),
           ("XMsense",    6.2,  "vss",   "kick",     "nbias"),
           ("XMkick_off", 10.1, "kick",  "vss",      "pd"),
           ("XMload",     12.0, "vddh",  "kick",     "pd")]

BLOCKS = ("osc_core", "osc_tail_dac", "osc_cap_bank", "osc_peak_detector", "osc_comparator",
          "osc_buffer")

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------
# The tank's axis is x = 0, tank_p on its left, and every tank block sits on
# it. The inductors are above the top edge's two corners, the lo pins in its
# middle and the logic's pins along the bottom edge.
CORE_GAP       = 1.5        # buffer bottom to core top
BANK_GAP       = 1.5        # core bottom to bank top
CHANNEL        = 6.0        # bank bottom to detector top
COMPARATOR_GAP = 2.0        # detector bottom to comparator top
DAC_GAP        = 2.55       # core side to DAC switches
EDGE_GAP       = 0.33       # comparator bottom to the bottom edge

# tank lines
SPINE_X        = 2.3        # TopMetal1 strip, buffer and core taps, either side
SPINE_WIDTH    = 2.0
DROP_X         = 3.5        # bank plane to detector drop, either side
T_LINE_Y       = 2.0        # TopMetal2 lines to the inductors, over the buffer's bottom
T_LINE_X       = 36.5       # their turn up to the top edge
T_LINE_WIDTH   = 2.0

# taps found in the blocks' drawings
TAIL_VIAS      = (0.85, 3.55)   # on the DAC's tail bar and the core's tail bus, from their facing sides
BANK_VDD_X     = -4.16          # bank's left vdd column
BUFFER_NBIAS_X = -29.5          # buffer's left nbias riser
BUFFER_VSS_X   = -32.6          # beside the buffer's vss plane
INPUT_STUB     = (0.42, 1.9)    # comparator's input gate stubs: beside det and ref, under its top edge

# rails on the left edge
RAILS          = {"vss": -88.0, "vddh": -84.6, "vdd": -81.2}
RAIL_WIDTH     = 2.4

# Metal5 bus from the kit cells, right to left
BUS = ["det_en", "bk0", "bk1", "bk2", "bk3", "bk4", "sw0", "sw1", "sw2", "sw3", "sw4", "sw_base",
       "pd_n", "pd"]
BUS_RIGHT      = -48.5
BUS_PITCH      = 0.8

# kit cells, left to right: instance, cell, input pins, output pin
ROW = [("XB4",      "sg13g2_buf_1",  {"A": "bank4"},                  ("X", "bk4")),
       ("XB3",      "sg13g2_buf_1",  {"A": "bank3"},                  ("X", "bk3")),
       ("XB2",      "sg13g2_buf_1",  {"A": "bank2"},                  ("X", "bk2")),
       ("XB1",      "sg13g2_buf_1",  {"A": "bank1"},                  ("X", "bk1")),
       ("XB0",      "sg13g2_buf_1",  {"A": "bank0"},                  ("X", "bk0")),
       ("Xsw4",     "sg13g2_and2_1", {"A": "code4", "B": "en_cell"},  ("X", "sw4")),
       ("Xsw3",     "sg13g2_and2_1", {"A": "code3", "B": "en_cell"},  ("X", "sw3")),
       ("Xsw2",     "sg13g2_and2_1", {"A": "code2", "B": "en_cell"},  ("X", "sw2")),
       ("Xsw1",     "sg13g2_and2_1", {"A": "code1", "B": "en_cell"},  ("X", "sw1")),
       ("Xsw0",     "sg13g2_and2_1", {"A": "code0", "B": "en_cell"},  ("X", "sw0")),
       ("Xen_in",   "sg13g2_buf_1",  {"A": "en"},                     ("X", "en_cell")),
       ("Xsw_base", "sg13g2_buf_1",  {"A": "en_cell"},                ("X", "sw_base")),
       ("Xpd_inv",  "sg13g2_inv_1",  {"A": "pd"},                     ("Y", "pd_n")),
       ("Xcomp_cg", "sg13g2_lgcp_1", {"GATE": "det_en", "CLK": "clk_ref"}, ("GCLK", "clk_comp"))]
LEVELS_UP      = ["en_cell", "pd", "pd_n", "sw_base", "sw0", "sw1", "sw2", "sw3", "sw4",
                  "bk0", "bk1", "bk2", "bk3", "bk4", "det_en"]
ROW_RIGHT      = -49.0
ROW_HEIGHT     = 3.78
ROW_ABOVE_EDGE = 0.8
LEVEL_FIRST    = 0.8        # row's top to the first Metal3 level
LEVEL_PITCH    = 0.52

# via points on the kit cells' pins, in the cell
PIN_AT = {("sg13g2_buf_1", "A"):     (0.48, 2.095),  ("sg13g2_buf_1", "X"):     (1.45, 2.6),
          ("sg13g2_and2_1", "A"):    (0.44, 0.68),   ("sg13g2_and2_1", "B"):    (0.975, 1.65),
          ("sg13g2_and2_1", "X"):    (2.025, 2.65),  ("sg13g2_inv_1", "A"):     (0.47, 1.685),
          ("sg13g2_inv_1", "Y"):     (0.97, 2.6),    ("sg13g2_lgcp_1", "GATE"): (1.44, 1.945),
          ("sg13g2_lgcp_1", "CLK"):  (4.85, 1.85),   ("sg13g2_lgcp_1", "GCLK"): (6.67, 2.6)}

# power-down tracks, from the actives' bottom
GATE_TRACKS    = {"pd_n": 5.4, "pd": 6.1, "kick": 6.8, "nbias": 7.5}
DRAIN_TRACKS   = {"iref": -2.0, "iref_dac": -2.7, "vddh": -3.4, "kick": -4.1, "nbias": -4.8}
TIE_Y          = (-1.5, -0.9)
TIE_LENGTH     = 11.4
KICK_JOIN      = 13.5
DETECTOR_BIAS  = 16.5       # nbias line down to the detector, from the row's start

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("osc_analog")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "poly":      (5, 0),    "cont":      (6, 0),    "nwell":     (31, 0),   "metal1":    (8, 0),
    "via1":      (19, 0),   "metal2":    (10, 0),   "via2":      (29, 0),   "metal3":    (30, 0),
    "via3":      (49, 0),   "metal4":    (50, 0),   "via4":      (66, 0),   "metal5":    (67, 0),
    "topvia1":   (125, 0),  "topmetal1": (126, 0),  "topvia2":   (133, 0),  "topmetal2": (134, 0)}.items()}

# LEF name, GDS layer, spacing
METALS = {"metal1":    ("Metal1", 8, 0.18),      "metal2":    ("Metal2", 10, 0.21),
          "metal3":    ("Metal3", 30, 0.21),     "metal4":    ("Metal4", 50, 0.21),
          "metal5":    ("Metal5", 67, 0.21),     "topmetal1": ("TopMetal1", 126, 1.64),
          "topmetal2": ("TopMetal2", 134, 2.0)}
LEVELS = list(METALS)
CUTS   = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]
CUT    = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42, "topvia2": 0.9}

# pads on the metals below and above each cut
PAD    = {"via1": (0.3, 0.29), "via2": (0.4, 0.4), "via3": (0.4, 0.4), "via4": (0.4, 0.3),
          "topvia1": (0.62, 1.64), "topvia2": (1.9, 2.0)}

pins = {}


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(layer, x1, y1, x2, y2, width=0.3):
    """A straight wire between two points on one axis, its ends square."""
    half = width / 2
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def stack(x, y, low, high, base=True):
    """Cuts and pads from metal low up to metal high at one point; base=False
    leaves the lowest pad to a wire that is already there."""
    for level in range(LEVELS.index(low), LEVELS.index(high)):
        cut = CUTS[level]
        below, above = PAD[cut]
        if base or level > LEVELS.index(low):
            square(LEVELS[level], x, y, below)
        square(cut, x, y, CUT[cut])
        square(LEVELS[level + 1], x, y, above)


def pin(name, layer, x1, y1, x2, y2, direction, use="SIGNAL"):
    """A pin shape on drawn metal, labelled in the top cell and kept for the abstract."""
    box(layer, x1, y1, x2, y2)
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    text = layout.layer(METALS[layer][1], 25)
    top.shapes(text).insert(db.DText(name, shape.center().x, shape.center().y))
    pins.setdefault(name, {"direction": direction, "use": use, "shapes": []})["shapes"].append((layer, shape))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
gds_folder = os.path.dirname(os.path.abspath(output))
ports = {}


def read_block(name):
    """The block's cell, copied in, and its port labels in its own frame."""
    source = db.Layout()
    source.read(os.path.join(gds_folder, f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cells()[0])
    texts = {}
    for index in source.layer_indexes():
        if source.get_info(index).datatype == 25:
            for shape in source.top_cells()[0].shapes(index).each():
                texts[shape.text_string] = (shape.dtext.x, shape.dtext.y)
    return cell, texts


def place(name, trans):
    """Place a block and keep its port labels in the macro's frame."""
    cell, texts = blocks[name]
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    for text, (x, y) in texts.items():
        point = trans * db.DPoint(x, y)
        ports[(name, text)] = (point.x, point.y)
    return trans * cell.dbbox()


def port(name, text):
    return ports[(name, text)]


def strap_to_rail(block, net, strap_x):
    """A supply port on Metal3 out to strap_x, then on Metal4 to its Metal5 rail."""
    x, y = port(block, net)
    wire("metal3", strap_x, y, x, y)
    stack(strap_x, y, "metal3", "metal4")
    wire("metal4", strap_x, y, RAILS[net], y, 0.4)
    stack(RAILS[net], y, "metal4", "metal5")


blocks = {name: read_block(name) for name in BLOCKS}
labels = {name: texts for name, (_, texts) in blocks.items()}
extent = {name: cell.dbbox() for name, (cell, _) in blocks.items()}

# buffer at the top edge, which is its lo pins' edge
buffer = place("osc_buffer", db.DTrans(0, 0))

# core under it, centred on its pair, where the inductor lines meet the tank
core_axis = labels["osc_core"]["tank_p"][0]
core = place("osc_core", db.DTrans(-core_axis, buffer.bottom - CORE_GAP - extent["osc_core"].top))

# DAC beside the core, mirrored so that its switches face the core's tail
# bus, the tail bar on the bus's level
dac_y = port("osc_core", "tail")[1] + labels["osc_tail_dac"]["tail"][1]
dac_x = core.left - DAC_GAP - extent["osc_tail_dac"].right
dac = place("osc_tail_dac", db.DTrans(db.DTrans.M0, dac_x, dac_y))

# bank under the core, its planes carrying the tank down to the detector
bank = place("osc_cap_bank", db.DTrans(0, core.bottom - BANK_GAP - extent["osc_cap_bank"].top))

# detector under the bank's pin end, its gates facing it
detector = place("osc_peak_detector",
                 db.DTrans(0, bank.bottom - CHANNEL - extent["osc_peak_detector"].top))

# comparator under the detector, where det and ref drop straight onto its inputs
comparator = place("osc_comparator",
                   db.DTrans(0, detector.bottom - COMPARATOR_GAP - extent["osc_comparator"].top))

left_edge = RAILS["vss"] - RAIL_WIDTH / 2
bottom_edge = comparator.bottom - EDGE_GAP
right_edge = comparator.right
top_edge = buffer.top

# ----------------------------------------------------------------------------
# Tank lines
# ----------------------------------------------------------------------------
# tank_p, mirrored for tank_n
for side, net, pin_name in ((-1, "tank_p", "ind_p"), (1, "tank_n", "ind_n")):
    x = side * SPINE_X
    box("topmetal1", x - SPINE_WIDTH / 2, bank.top - 1.0, x + SPINE_WIDTH / 2, buffer.bottom + T_LINE_Y + 1.0)
    stack(x, buffer.bottom + 0.5, "metal5", "topmetal1")
    stack(x, port("osc_core", net)[1], "metal3", "topmetal1")

    # inductor line, over the buffer's vddh bus
    t_line_y = buffer.bottom + T_LINE_Y
    turn = side * T_LINE_X
    stack(x, t_line_y, "topmetal1", "topmetal2")
    wire("topmetal2", x, t_line_y, turn, t_line_y, T_LINE_WIDTH)
    wire("topmetal2", turn, t_line_y, turn, top_edge - T_LINE_WIDTH / 2, T_LINE_WIDTH)
    pin(pin_name, "topmetal2", turn - T_LINE_WIDTH / 2, top_edge - T_LINE_WIDTH,
        turn + T_LINE_WIDTH / 2, top_edge, "INOUT", "ANALOG")

# bank planes down to the detector
channel_top = bank.bottom
jog_y = detector.top + 0.6
for side, net in ((-1, "tank_p"), (1, "tank_n")):
    x = side * DROP_X
    drop_y = channel_top - 3.6
    box("topmetal1", x - 1.0, channel_top + 1.0, x + 1.0, drop_y - 0.7)
    stack(x, drop_y, "metal4", "topmetal1")
    gate_x = port("osc_peak_detector", net)[0]
    wire("metal4", x, drop_y, x, jog_y)
    wire("metal4", x, jog_y, gate_x, jog_y)
    wire("metal4", gate_x, jog_y, gate_x, detector.top - 0.2)

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------
# The Via2 on the DAC's bar sits between two switch columns, clear of their
# Via1s, and takes no Metal2 pad, which would reach the sw0 pad.
tail_y = port("osc_core", "tail")[1]
dac_tail_x, core_tail_x = dac.right - TAIL_VIAS[0], core.left + TAIL_VIAS[1]
stack(dac_tail_x, tail_y, "metal2", "metal3", base=False)
stack(core_tail_x, tail_y, "metal2", "metal3")
wire("metal3", dac_tail_x, tail_y, core_tail_x, tail_y)

# ----------------------------------------------------------------------------
# Bus
# ----------------------------------------------------------------------------
bus_x = {net: BUS_RIGHT - BUS_PITCH * index for index, net in enumerate(BUS)}
bus_ends = {}


def from_bus(net, y, layer):
    """End a bus line at height y with a stack down to the given metal."""
    x = bus_x[net]
    bus_ends.setdefault(net, []).append(y)
    stack(x, y, layer, "metal5", base=False)
    return x


# ----------------------------------------------------------------------------
# Bank pins
# ----------------------------------------------------------------------------
# The bit tracks turn left in the channel, the leftmost first, and pass
# under the tank_p drop to the bus. Each also runs on to the right under the
# tank_n drop, so that both drops cross the same five lines.
mirror_end = DROP_X + 1.5
for row, bit in enumerate((4, 3, 2, 1, 0)):
    x, _ = port("osc_cap_bank", f"bank{bit}")
    y = channel_top - 0.6 * (row + 1)
    wire("metal3", x, channel_top, x, y)
    stack(x, y, "metal2", "metal3")
    wire("metal2", from_bus(f"bk{bit}", y, "metal2"), y, mirror_end, y)

# ----------------------------------------------------------------------------
# Core and bank supplies
# ----------------------------------------------------------------------------
# core's vss ring to its neighbours
buffer_vss_y = buffer.bottom + 0.25
for side in (-1, 1):
    box("metal1", side * 6.0, core.top - 0.1, side * 11.0, buffer_vss_y + 0.1)
box("metal1", -0.88, bank.top - 0.1, 0.88, core.bottom + 0.2)

# bank's vdd from its top
vdd_y = bank.top + 0.45
vdd_x = dac.right + 1.3
wire("metal1", BANK_VDD_X, bank.top - 0.1, BANK_VDD_X, vdd_y)
wire("metal1", BANK_VDD_X, vdd_y, vdd_x, vdd_y)
stack(vdd_x, vdd_y, "metal1", "metal4")
wire("metal4", vdd_x, vdd_y, RAILS["vdd"], vdd_y, 0.4)
stack(RAILS["vdd"], vdd_y, "metal4", "metal5")

# ----------------------------------------------------------------------------
# Buffer's enable, bias and supplies
# ----------------------------------------------------------------------------
# en comes down the axis and turns left under the buffer to the DAC's
# sw_base pad, whose net it is, with a stub to the right so that both tank
# lines cross it.
en_x, en_y = port("osc_buffer", "en")
en_turn = buffer.bottom - 0.6
sw_base_x, sw_y = port("osc_tail_dac", "sw_base")
stack(en_x, en_y + 0.05, "metal2", "metal3", base=False)
wire("metal3", en_x, en_y + 0.05, en_x, en_turn)
wire("metal3", sw_base_x, en_turn, SPINE_X + 1.2, en_turn)
wire("metal3", sw_base_x, en_turn, sw_base_x, sw_y)

# nbias to the buffer
dac_nbias_x, dac_nbias_y = port("osc_tail_dac", "nbias")
buffer_nbias_y = port("osc_buffer", "nbias")[1]
nbias_y = dac.top + 2.6
wire("metal3", dac_nbias_x, nbias_y, dac_nbias_x, dac_nbias_y, 0.5)
wire("metal3", dac_nbias_x, nbias_y, BUFFER_NBIAS_X, nbias_y)
wire("metal3", BUFFER_NBIAS_X, nbias_y, BUFFER_NBIAS_X, buffer_nbias_y)
stack(BUFFER_NBIAS_X, buffer_nbias_y, "metal2", "metal3", base=False)

# vddh bus and vss plane
vddh_y = port("osc_buffer", "vddh")[1]
box("metal4", RAILS["vddh"] - 0.3, vddh_y - 0.8, buffer.left, vddh_y + 0.8)
stack(RAILS["vddh"], vddh_y, "metal4", "metal5")
vss_y = buffer.bottom - 0.5
box("metal1", BUFFER_VSS_X - 0.3, vss_y - 0.3, -31.0, buffer_vss_y + 0.7)
stack(BUFFER_VSS_X, vss_y, "metal1", "metal4")
wire("metal4", BUFFER_VSS_X, vss_y, RAILS["vss"], vss_y, 0.4)
stack(RAILS["vss"], vss_y, "metal4", "metal5")

# ----------------------------------------------------------------------------
# DAC switch gates and vss
# ----------------------------------------------------------------------------
# Metal5 lines from the bus climb over the DAC's units, turn right in a
# staircase under the switches, below the filter capacitor's plate, and land
# on the gate pads.
for step, net in enumerate(("sw0", "sw1", "sw2", "sw3", "sw4", "sw_base")):
    x, y = port("osc_tail_dac", net)
    turn = dac.top - 27.0 + 0.6 * step
    stack(x, y, "metal2", "metal5", base=False)
    wire("metal5", x, y, x, turn)
    wire("metal5", from_bus(net, turn, "metal5"), turn, x, turn)

# DAC's vss
x, _ = port("osc_tail_dac", "vss")
y = dac.bottom - 0.55
box("metal1", x - 0.5, y - 0.2, x + 0.5, dac.bottom + 0.1)
stack(x, y, "metal1", "metal4")
wire("metal4", x, y, RAILS["vss"], y, 0.4)
stack(RAILS["vss"], y, "metal4", "metal5")

# ----------------------------------------------------------------------------
# Power-down devices
# ----------------------------------------------------------------------------
# Under the DAC's bias end, where iref and nbias leave it. The NMOS stand in
# one row over a substrate tie, the PMOS load at its end in a well of its
# own; gates go up to Metal3 tracks, sources and drains down.
row_x = port("osc_tail_dac", "iref")[0] - 3.625
row_y = dac.bottom - 12.67
spans = {}


def reach(tracks, net, x):
    """Stretch a track of the row to x, and give its height."""
    key = (tracks is GATE_TRACKS, net)
    low, high = spans.get(key, (x, x))
    spans[key] = (min(low, x), max(high, x))
    return row_y + tracks[net]


for name, offset, left_net, right_net, gate_net in DEVICES:
    kind, total, length, fingers = POWER_DOWN[name]
    width = total / fingers
    x0 = row_x + offset
    pitch = length + 0.38
    pcell(kind, x0, row_y, w=f"{total:g}u", l=f"{length:g}u", ng=fingers)

    # diffusions, the outer ones on the left net
    for step in range(fingers + 1):
        column, net = x0 + 0.15 + step * pitch, (left_net, right_net)[step % 2]
        if net == "vss":
            box("metal1", column - 0.08, row_y + TIE_Y[1] - 0.1, column + 0.08, row_y)
            continue
        box("metal1", column - 0.15, row_y - 0.5, column + 0.15, row_y + min(width, 0.5))
        stack(column, row_y - 0.35, "metal1", "metal2")
        track = reach(DRAIN_TRACKS, net, column)
        wire("metal2", column, row_y - 0.35, column, track, 0.2)
        stack(column, track, "metal2", "metal3")

    # gate contact, one poly bar over the fingers
    gate = x0 + 0.34 + length / 2
    pad = row_y + width + 0.45
    box("poly", gate - 0.18, row_y + width + 0.1, gate + (fingers - 1) * pitch + 0.18, pad + 0.21)
    square("cont", gate, pad, 0.16)
    box("metal1", gate - 0.15, pad - 0.15, gate + 0.15, pad + 0.15)
    stack(gate, pad, "metal1", "metal2")
    track = reach(GATE_TRACKS, gate_net, gate)
    wire("metal2", gate, pad, gate, track, 0.2)
    stack(gate, track, "metal2", "metal3")

# substrate tie
tie_y = row_y + sum(TIE_Y) / 2
pcell("ptap1", row_x - 0.5, row_y + TIE_Y[0], w=f"{TIE_LENGTH + 0.5:.2f}u", l="0.6u")
box("metal1", row_x - 1.1, row_y + TIE_Y[0] + 0.05, row_x + TIE_LENGTH, row_y + TIE_Y[1] - 0.05)
stack(row_x - 0.9, tie_y, "metal1", "metal4")
wire("metal4", row_x - 0.9, tie_y, RAILS["vss"], tie_y, 0.4)
stack(RAILS["vss"], tie_y, "metal4", "metal5")

# load's well and tie
load_x = row_x + DEVICES[-1][1]
box("nwell", load_x - 0.31, row_y - 0.31, load_x + 10.99, row_y + 2.14)
pcell("ntap1", load_x, row_y + 0.9, w="1u", l="1u")
box("metal1", load_x + 0.07, row_y + 0.3, load_x + 0.23, row_y + 1.0)

# DAC's iref and nbias spines
for net, label in (("iref_dac", "iref"), ("nbias", "nbias")):
    x, y = port("osc_tail_dac", label)
    spine_end = dac.bottom - (0.7 if net == "iref_dac" else 1.3)
    wire("metal3", x, y, x, spine_end, 0.5)
    stack(x, spine_end, "metal3", "metal4")
    wire("metal4", x, spine_end, x, reach(DRAIN_TRACKS, net, x))
    stack(x, row_y + DRAIN_TRACKS[net], "metal3", "metal4")
stack(dac_nbias_x, reach(GATE_TRACKS, "nbias", dac_nbias_x), "metal3", "metal4")

# kick's gate and drain tracks joined
kick_x = row_x + KICK_JOIN
wire("metal4", kick_x, reach(DRAIN_TRACKS, "kick", kick_x), kick_x, reach(GATE_TRACKS, "kick", kick_x))
stack(kick_x, row_y + DRAIN_TRACKS["kick"], "metal3", "metal4")
stack(kick_x, row_y + GATE_TRACKS["kick"], "metal3", "metal4")

# pd, pd_n, iref and vddh
for net in ("pd", "pd_n"):
    reach(GATE_TRACKS, net, from_bus(net, row_y + GATE_TRACKS[net], "metal3"))
iref_y = reach(DRAIN_TRACKS, "iref", left_edge + 0.15)
pin("iref", "metal3", left_edge, iref_y - 0.15, left_edge + 0.6, iref_y + 0.15, "INPUT", "ANALOG")
stack(RAILS["vddh"], reach(DRAIN_TRACKS, "vddh", RAILS["vddh"]), "metal3", "metal5")
reach(DRAIN_TRACKS, "nbias", row_x + DETECTOR_BIAS)

for (gate, net), (low, high) in spans.items():
    y = row_y + (GATE_TRACKS if gate else DRAIN_TRACKS)[net]
    wire("metal3", low, y, high, y)

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
# One row beside the comparator. Pins come straight up from the bottom edge
# on Metal2; outputs go up to Metal3 levels over the row and along them to
# the bus. Each Metal2 stub alone encloses its vias, because pads 0.4 um
# wide would close on the neighbouring stubs.
kit = db.Layout()
kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
kit_cells = {}
for _, name, _, _ in ROW:
    if name not in kit_cells:
        kit_cells[name] = layout.create_cell(name)
        kit_cells[name].copy_tree(kit.cell(name))
cell_width = {name: cell.dbbox_per_layer(layout.layer(189, 4)).width() for name, cell in kit_cells.items()}

cells_y = bottom_edge + ROW_ABOVE_EDGE
cells_x = ROW_RIGHT - sum(cell_width[name] for _, name, _, _ in ROW)
level_y = {net: cells_y + ROW_HEIGHT + LEVEL_FIRST + LEVEL_PITCH * index for index, net in enumerate(LEVELS_UP)}
level_x = {}
pin_x = {}
x = cells_x
for _, name, inputs, (output_pin, output_net) in ROW:
    top.insert(db.DCellInstArray(kit_cells[name].cell_index(), db.DTrans(x, cells_y)))
    for pin_name, net in [*inputs.items(), (output_pin, output_net)]:
        px, py = PIN_AT[(name, pin_name)]
        px, py = x + px, cells_y + py
        low = bottom_edge if pin_name in inputs and net != "en_cell" else py - 0.15
        high = level_y.get(net, py)
        if net == "clk_comp":
            clock_x, high = px, port("osc_comparator", "clk")[1]
        square("via1", px, py, 0.19)
        box("metal2", px - 0.1, low, px + 0.1, high + 0.15)
        if low == bottom_edge:
            pin_x[net] = px
        if net in level_y:
            square("via2", px, high, 0.19)
            level_x.setdefault(net, []).append(px)
    x += cell_width[name]

for net, xs in level_x.items():
    if net in bus_x:
        xs = xs + [from_bus(net, level_y[net], "metal3")]
    wire("metal3", min(xs), level_y[net], max(xs), level_y[net])

# row's rails
box("metal1", RAILS["vss"] - 0.3, cells_y - 0.22, cells_x, cells_y + 0.22)
stack(RAILS["vss"], cells_y, "metal1", "metal5")
box("metal1", RAILS["vddh"] - 0.3, cells_y + ROW_HEIGHT - 0.22, cells_x, cells_y + ROW_HEIGHT + 0.22)
stack(RAILS["vddh"], cells_y + ROW_HEIGHT, "metal1", "metal5")

# ----------------------------------------------------------------------------
# Detector and comparator
# ----------------------------------------------------------------------------
# det and ref onto the input stubs
for net in ("det", "ref"):
    x, y = port("osc_peak_detector", net)
    stub_x = x - INPUT_STUB[0] if x > 0 else x + INPUT_STUB[0]
    jog = comparator.top - INPUT_STUB[1]
    wire("metal4", x, y, x, jog)
    wire("metal4", x, jog, stub_x, jog)

# detector's left edge
for net in ("vdd", "vddh"):
    strap_to_rail("osc_peak_detector", net, detector.left - 0.8)
ring_y = detector.bottom + 20.0
box("metal1", detector.left - 1.0, ring_y - 0.3, detector.left + 0.6, ring_y + 0.3)
stack(detector.left - 0.8, ring_y, "metal1", "metal4")
wire("metal4", detector.left - 0.8, ring_y, RAILS["vss"], ring_y, 0.4)
stack(RAILS["vss"], ring_y, "metal4", "metal5")

x, y = port("osc_peak_detector", "det_en")
wire("metal3", from_bus("det_en", y, "metal3"), y, x, y)
x, y = port("osc_peak_detector", "nbias")
wire("metal3", row_x + DETECTOR_BIAS, row_y + DRAIN_TRACKS["nbias"], row_x + DETECTOR_BIAS, y)
wire("metal3", row_x + DETECTOR_BIAS, y, x, y)

# comparator's left edge
for net in ("vddh", "vss"):
    strap_to_rail("osc_comparator", net, comparator.left - 0.7)
x, y = port("osc_comparator", "clk")
square("via2", clock_x, y, 0.19)
wire("metal3", clock_x, y, x, y)
x, y = port("osc_comparator", "out")
comp_x = comparator.left - 0.62
wire("metal3", comp_x, y, x, y)
wire("metal3", comp_x, y, comp_x, bottom_edge + 0.15)
pin("comp", "metal3", comp_x - 0.15, bottom_edge, comp_x + 0.15, bottom_edge + 0.5, "OUTPUT")

# ----------------------------------------------------------------------------
# Bus lines, rails and pins
# ----------------------------------------------------------------------------
for net, x in bus_x.items():
    wire("metal5", x, min(bus_ends[net]), x, max(bus_ends[net]))

for net, x in RAILS.items():
    pin(net, "metal5", x - RAIL_WIDTH / 2, bottom_edge, x + RAIL_WIDTH / 2, top_edge, "INOUT",
        "GROUND" if net == "vss" else "POWER")

for net, x in pin_x.items():
    pin(net, "metal2", x - 0.1, bottom_edge, x + 0.1, bottom_edge + 0.5, "INPUT")
for net in ("lo_p", "lo_n"):
    x, _ = port("osc_buffer", net)
    pin(net, "metal2", x - 0.15, top_edge - 0.6, x + 0.15, top_edge, "OUTPUT", "ANALOG")

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# lower left corner to the origin
outline = db.DBox(left_edge, bottom_edge, right_edge, top_edge)
to_origin = db.DTrans(-outline.left, -outline.bottom)
top.transform(to_origin)
outline = to_origin * outline
layout.write(output)

# ----------------------------------------------------------------------------
# Abstract
# ----------------------------------------------------------------------------
# Every metal but the pins and a spacing round them is obstruction.
lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO osc_analog",
         "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN osc_analog 0 0 ;",
         f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;"]


def rect(shape):
    return f"RECT {shape.left:.3f} {shape.bottom:.3f} {shape.right:.3f} {shape.top:.3f} ;"


keep_out = {metal: db.Region() for metal in METALS}
for name, entry in pins.items():
    lines += [f"  PIN {name}", f"    DIRECTION {entry['direction']} ;", f"    USE {entry['use']} ;", "    PORT"]
    for metal, shape in entry["shapes"]:
        shape = to_origin * shape
        lines += [f"      LAYER {METALS[metal][0]} ;", f"        {rect(shape)}"]
        keep_out[metal].insert(shape.enlarged(METALS[metal][2], METALS[metal][2]).to_itype(layout.dbu))
    lines += ["    END", f"  END {name}"]

lines.append("  OBS")
for metal, (lef_name, _, _) in METALS.items():
    if db.Region(top.begin_shapes_rec(LAYERS[metal])).is_empty():
        continue
    lines.append(f"    LAYER {lef_name} ;")
    cover = (db.Region(outline.to_itype(layout.dbu)) - keep_out[metal]).merged()
    for polygon in cover.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            lines.append(f"      {rect(piece.bbox().to_dtype(layout.dbu))}")
lines += ["  END", "END osc_analog", "", "END LIBRARY", ""]
os.makedirs(os.path.dirname(os.path.abspath(lef)), exist_ok=True)
with open(lef, "w") as file:
    file.write("\n".join(lines))

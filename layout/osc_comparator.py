# ----------------------------------------------------------------------------
# osc_comparator.py    layout of the StrongARM comparator
# ----------------------------------------------------------------------------
import klayout.db as db

# ----------------------------------------------------------------------------
# Device sizes, from ip/osc_comparator.spice
# ----------------------------------------------------------------------------
# kind, width, length, fingers
PAIR       = ("pmos", "40u",  "0.5u",  8)     # each half of the input quad
DUMMY      = ("pmos", "40u",  "0.5u",  8)     # each half of a kickback dummy
TAIL       = ("pmos", "8u",   "0.13u", 2)     # each half of the tail
LATCH_P    = ("pmos", "8u",   "0.5u",  4)
LATCH_N    = ("nmos", "4u",   "0.5u",  2)
RESET      = ("nmos", "1u",   "0.13u", 1)
CLOCK_P    = [("pmos", "1u", "0.13u", 1), ("pmos", "4u", "0.13u", 2), ("pmos", "16u", "0.13u", 4)]
CLOCK_N    = [("nmos", "0.5u", "0.13u", 1), ("nmos", "2u", "0.13u", 1), ("nmos", "8u", "0.13u", 4)]
DRIVER_P   = ("pmos", "4u",   "0.13u", 1)
DRIVER_N   = ("nmos", "2u",   "0.13u", 1)
INVERTER_P = ("pmos", "2u",   "0.13u", 1)
INVERTER_N = ("nmos", "0.5u", "0.13u", 1)
HOLD_P     = ("pmos", "1u",   "0.13u", 1)
HOLD_N     = ("nmos", "1u",   "0.13u", 1)

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# The PMOS row lies above a channel of Metal3 tracks, one a net, and the NMOS
# row below it, both facing the channel. Every source and drain column and
# every gate reaches its track on its own stub: Metal4 from the PMOS row,
# Metal2 from the NMOS row, so that stubs from the two rows never meet. The
# halves of the input quad and the dummies sit in both rows on the axis, the
# lower ones in an n-well island, so that each input has one half on either
# diagonal. The right side mirrors the left with p and n exchanged.
#
# Each row is listed from the axis outwards: name, size, source, drain, gate.
TOP_LEFT = [
    ("XM2A",  PAIR,       "tail",      "mid_n",     "inn"),
    ("XMD1A", DUMMY,      "dummy_b",   "dummy_b",   "inp"),
    ("XM3",   LATCH_P,    "mid_p",     "latch_p",   "latch_n"),
    ("XMIP1", INVERTER_P, "vddh",      "reset_b",   "latch_p"),
    ("XMRP1", HOLD_P,     "vddh",      "out_b",     "reset_b"),
    ("XMRP2", HOLD_P,     "vddh",      "out_b",     "out"),
    ("XMCP3", CLOCK_P[2], "vddh",      "clk_b",     "clk_2"),
    ("XMCP2", CLOCK_P[1], "vddh",      "clk_2",     "clk_1"),
    ("XMCP1", CLOCK_P[0], "vddh",      "clk_1",     "clk"),
]
TOP_RIGHT = [
    ("XM1A",  PAIR,       "tail",      "mid_p",     "inp"),
    ("XMD2A", DUMMY,      "dummy_b",   "dummy_b",   "inn"),
    ("XM4",   LATCH_P,    "mid_n",     "latch_n",   "latch_p"),
    ("XMIP2", INVERTER_P, "vddh",      "set_b",     "latch_n"),
    ("XMSP1", HOLD_P,     "vddh",      "out",       "set_b"),
    ("XMSP2", HOLD_P,     "vddh",      "out",       "out_b"),
    ("XMDP",  DRIVER_P,   "vddh",      "dummy_b",   "clk_2"),
]
BOTTOM_LEFT = [
    ("XM1B",  PAIR,       "tail",      "mid_p",     "inp"),
    ("XMD2B", DUMMY,      "dummy_b",   "dummy_b",   "inn"),
    ("XMTA",  TAIL,       "vddh",      "tail",      "clk_b"),
    ("XM5",   LATCH_N,    "vss",       "latch_p",   "latch_n"),
    ("XMR3",  RESET,      "vss",       "latch_p",   "clk_b"),
    ("XMR1",  RESET,      "vss",       "mid_p",     "clk_b"),
    ("XMIN1", INVERTER_N, "vss",       "reset_b",   "latch_p"),
    ("XMRN1", HOLD_N,     "reset_mid", "out_b",     "reset_b"),
    ("XMRN2", HOLD_N,     "vss",       "reset_mid", "out"),
    ("XMCN3", CLOCK_N[2], "vss",       "clk_b",     "clk_2"),
    ("XMCN2", CLOCK_N[1], "vss",       "clk_2",     "clk_1"),
    ("XMCN1", CLOCK_N[0], "vss",       "clk_1",     "clk"),
]
BOTTOM_RIGHT = [
    ("XM2B",  PAIR,       "tail",      "mid_n",     "inn"),
    ("XMD1B", DUMMY,      "dummy_b",   "dummy_b",   "inp"),
    ("XMTB",  TAIL,       "vddh",      "tail",      "clk_b"),
    ("XM6",   LATCH_N,    "vss",       "latch_n",   "latch_p"),
    ("XMR4",  RESET,      "vss",       "latch_n",   "clk_b"),
    ("XMR2",  RESET,      "vss",       "mid_n",     "clk_b"),
    ("XMIN2", INVERTER_N, "vss",       "set_b",     "latch_n"),
    ("XMSN1", HOLD_N,     "set_mid",   "out",       "set_b"),
    ("XMSN2", HOLD_N,     "vss",       "set_mid",   "out_b"),
    ("XMDN",  DRIVER_N,   "vss",       "dummy_b",   "clk_2"),
]
ISLAND = 3                      # devices nearest the axis in the lower n-well

# Devices on the pairs' nets come first in every list. The rest start beyond
# the farthest of them in either row, so that the one-sided clock buffer and
# dummy driver never cross a pair's tracks.
INNER  = {"top": 4, "bottom": 7}

# Metal3 tracks, top to bottom. Both nets of each pair get a quiet neighbour
# on their outer side, because a moving neighbour on one side alone (tail,
# clk_b) gave the extracted latch more than 1 mV of offset. The pairs' stubs
# from above and below are as many on either net, so their lengths balance.
TRACKS = ["vddh", "inp", "inn", "vss", "tail", "dummy_b", "vss", "mid_p",
          "mid_n", "vss", "latch_p", "latch_n", "vss", "clk_b", "clk_2", "clk_1",
          "clk", "reset_b", "set_b", "out_b", "out", "reset_mid", "set_mid"]
WIDE       = ("vddh", "vss")

# Every stub of a pair's net runs to the far track of the pair, so that both
# nets have stubs of one length beside the same neighbours. A stub 0.6 um
# shorter on one side left the extracted mid nodes 0.4 fF apart on tail.
PAIRS = {"inp": "inn", "mid_p": "mid_n", "latch_p": "latch_n"}
PAIRS.update({second: first for first, second in PAIRS.items()})

# ----------------------------------------------------------------------------
# Geometry (um)
# ----------------------------------------------------------------------------
AXIS_GAP    = 1.20          # between the two devices at the axis
DEVICE_GAP  = 0.60          # between neighbours, beyond the gate contact
GATE_ROOM   = 0.80          # gate contact column beside each device
WELL_GAP    = 1.50          # island well edge to the next NMOS active
FIRST_TRACK = -1.00         # below the PMOS actives, which start at y = 0
TRACK_PITCH = 0.60
TRACK_WIDTH = 0.30
WIDE_WIDTH  = 0.40
CHANNEL_GAP = 1.00          # last track to the NMOS actives
BAR_OFFSET  = 0.40          # gate bar from the active edge
BAR_HEIGHT  = 0.36
TIE_GAP     = 0.80          # gate bars to the tie strips
TIE_HEIGHT  = 0.60
END_ROOM    = 1.20          # outermost device to the tie stubs

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("osc_comparator")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "activ":  (1, 0),   "poly":   (5, 0),   "cont":   (6, 0),   "psd":    (14, 0),
    "nwell":  (31, 0),  "metal1": (8, 0),   "via1":   (19, 0),  "metal2": (10, 0),
    "via2":   (29, 0),  "metal3": (30, 0),  "via3":   (49, 0),  "metal4": (50, 0),
    "label3": (30, 25)}.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(text, x, y):
    top.shapes(LAYERS["label3"]).insert(db.DText(text, x, y))


def track_y(index):
    return FIRST_TRACK - TRACK_PITCH * index


def nearest(net, upper):
    """The net's track nearest the row: the highest for the PMOS row."""
    slots = [index for index, name in enumerate(TRACKS) if name == net]
    return slots[0] if upper else slots[-1]


CHANNEL_BOTTOM = track_y(len(TRACKS) - 1) - CHANNEL_GAP
reach = {index: [] for index in range(len(TRACKS))}


def stub_end(net, slots, upper):
    """Far end of a stub: its last track, or the far track of its pair."""
    ends = list(slots) + ([nearest(PAIRS[net], upper)] if net in PAIRS else [])
    return min(ends) if not upper else max(ends)


def stub_up(x, y, net, slots=None):
    """NMOS row: via1 at (x, y), Metal2 up to the net's track (or tracks)."""
    slots = slots or [nearest(net, False)]
    square("metal1", x, y, 0.31)
    square("via1", x, y, 0.19)
    box("metal2", x - 0.145, y - 0.145, x + 0.145, track_y(stub_end(net, slots, False)) + 0.15)
    for index in slots:
        square("via2", x, track_y(index), 0.19)
        reach[index].append(x)


def stub_down(x, y, net, slots=None):
    """PMOS row: stack to Metal4 at (x, y), Metal4 down to the net's track (or tracks)."""
    slots = slots or [nearest(net, True)]
    square("metal1", x, y, 0.31)
    square("via1", x, y, 0.19)
    box("metal2", x - 0.145, y - 0.26, x + 0.145, y + 0.26)
    square("via2", x, y, 0.19)
    box("metal3", x - 0.145, y - 0.26, x + 0.145, y + 0.26)
    square("via3", x, y, 0.19)
    box("metal4", x - 0.145, y + 0.145, x + 0.145, track_y(stub_end(net, slots, True)) - 0.15)
    for index in slots:
        square("via3", x, track_y(index), 0.19)
        reach[index].append(x)


def merged(cell, layer):
    region = db.Region(cell.begin_shapes_rec(LAYERS[layer])).merged()
    return sorted((shape.bbox().left * layout.dbu, shape.bbox().right * layout.dbu,
                   shape.bbox().bottom * layout.dbu, shape.bbox().top * layout.dbu)
                  for shape in region.each())


cells = {}


def pcell(size):
    if size not in cells:
        kind, width, length, fingers = size
        cells[size] = layout.create_cell(kind, "SG13_dev", {"w": width, "l": length, "ng": fingers})
    return cells[size]


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# A PMOS sits with its active bottom at y = 0, an NMOS (and an island PMOS)
# with its active top at the channel bottom. Columns alternate source and
# drain from the left, and the gate bar lies on the side away from the
# channel, contacted in the column beside the device on its outer side.

def device(name, size, source, drain, gate, x, upper, side):
    cell = pcell(size)
    active = merged(cell, "activ")[-1]
    width, height = active[1] - active[0], active[3] - active[2]
    left = x if side > 0 else x - width
    bottom = 0.0 if upper else CHANNEL_BOTTOM - height

    # Left-hand devices are mirrored, so that the first source column faces
    # the axis on both sides and the two halves are mirror images.
    def at(u):
        return left + (u - active[0]) if side > 0 else left + (active[1] - u)

    if side > 0:
        placement = db.DTrans(left - active[0], bottom - active[2])
    else:
        placement = db.DTrans(db.DTrans.M90, left + active[1], bottom - active[2])
    top.insert(db.DCellInstArray(cell.cell_index(), placement))

    # sources and drains
    columns = [at((a + b) / 2) for a, b, *_ in merged(cell, "metal1")]
    for index, column in enumerate(columns):
        net = source if index % 2 == 0 else drain
        if upper:
            stub_down(column, bottom + 0.26, net)
        else:
            stub_up(column, bottom + height - 0.26, net)

    # gate fingers joined by a bar on the far side
    fingers = sorted(tuple(sorted((at(a), at(b)))) for a, b, *_ in merged(cell, "poly"))
    contact = left + width + GATE_ROOM / 2 if side > 0 else left - GATE_ROOM / 2
    if upper:
        near, far = bottom + height, bottom + height + BAR_OFFSET
        bar = (far, far + BAR_HEIGHT)
    else:
        near, far = bottom, bottom - BAR_OFFSET
        bar = (far - BAR_HEIGHT, far)
    for a, b in fingers:
        box("poly", a, near, b, far)
    box("poly", min(fingers[0][0], contact - 0.15), bar[0], max(fingers[-1][1], contact + 0.15), bar[1])
    middle = sum(bar) / 2
    square("cont", contact, middle, 0.16)
    if upper:
        stub_down(contact, middle, gate)
    else:
        stub_up(contact, middle, gate)
    return left, left + width, bottom, bottom + height


def row(entries, upper, side, start, island=0):
    """Places devices outwards from start; returns their extents and the next x."""
    placed = {}
    x = start
    for name, size, source, drain, gate in entries:
        if len(placed) == island and island:
            x += side * WELL_GAP
        extent = device(name, size, source, drain, gate, x, upper, side)
        placed[name] = extent
        x += side * (extent[1] - extent[0] + GATE_ROOM + DEVICE_GAP)
    return placed, x


top_row, bottom_row, reached = {}, {}, 0.0
for entries, upper, side in ((TOP_LEFT, True, -1), (TOP_RIGHT, True, 1),
                             (BOTTOM_LEFT, False, -1), (BOTTOM_RIGHT, False, 1)):
    count = INNER["top" if upper else "bottom"]
    placed, x = row(entries[:count], upper, side, side * AXIS_GAP / 2, 0 if upper else ISLAND)
    (top_row if upper else bottom_row).update(placed)
    reached = max(reached, abs(x))
for entries, upper, side in ((TOP_LEFT, True, -1), (TOP_RIGHT, True, 1),
                             (BOTTOM_LEFT, False, -1), (BOTTOM_RIGHT, False, 1)):
    count = INNER["top" if upper else "bottom"]
    placed, _ = row(entries[count:], upper, side, side * (reached + DEVICE_GAP))
    (top_row if upper else bottom_row).update(placed)

# ----------------------------------------------------------------------------
# Wells and ties
# ----------------------------------------------------------------------------
every = list(top_row.values()) + list(bottom_row.values())
outer_left = min(extent[0] for extent in every) - GATE_ROOM - END_ROOM
outer_right = max(extent[1] for extent in every) + GATE_ROOM + END_ROOM
top_bars = max(extent[3] for extent in top_row.values()) + BAR_OFFSET + BAR_HEIGHT
bottom_bars = min(extent[2] for extent in bottom_row.values()) - BAR_OFFSET - BAR_HEIGHT

# n-well tie along the top, drawn by hand rather than from ntap1, whose
# buried layer would meet the one that the kit grows under a large well
tie_top = top_bars + TIE_GAP
box("activ", outer_left, tie_top, outer_right, tie_top + TIE_HEIGHT)
box("metal1", outer_left, tie_top + 0.05, outer_right, tie_top + TIE_HEIGHT - 0.05)
x = outer_left + 0.2
while x < outer_right - 0.36:
    square("cont", x + 0.08, tie_top + TIE_HEIGHT / 2, 0.16)
    x += 0.36

# island tie under the lower quad
island = [bottom_row[name] for name, *_ in BOTTOM_LEFT[:ISLAND] + BOTTOM_RIGHT[:ISLAND]]
island_left = min(extent[0] for extent in island) - GATE_ROOM
island_right = max(extent[1] for extent in island) + GATE_ROOM
island_tie = bottom_bars - TIE_GAP - TIE_HEIGHT
box("activ", island_left, island_tie, island_right, island_tie + TIE_HEIGHT)
box("metal1", island_left, island_tie + 0.05, island_right, island_tie + TIE_HEIGHT - 0.05)
x = island_left + 0.2
while x < island_right - 0.36:
    square("cont", x + 0.08, island_tie + TIE_HEIGHT / 2, 0.16)
    x += 0.36

# one n-well over the PMOS row, through the channel and over the island
box("nwell", outer_left - 0.4, -0.6, outer_right + 0.4, tie_top + TIE_HEIGHT + 0.4)
box("nwell", island_left - 0.4, island_tie - 0.4, island_right + 0.4, 0.0)

# substrate tie along the bottom, below the island's well
tie_bottom = island_tie - 0.4 - 0.6 - TIE_HEIGHT
strip = layout.create_cell("ptap1", "SG13_dev", {"w": f"{outer_right - outer_left:.2f}u", "l": f"{TIE_HEIGHT:.2f}u"})
top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(outer_left, tie_bottom)))
box("metal1", outer_left, tie_bottom + 0.05, outer_right, tie_bottom + TIE_HEIGHT - 0.05)

# ties to their tracks at both ends, the vss tie to every shield, and the
# island tie on the axis
shields = [index for index, name in enumerate(TRACKS) if name == "vss"]
for x in (outer_left + 0.4, outer_right - 0.4):
    stub_up(x, tie_bottom + TIE_HEIGHT / 2, "vss", shields)
    stub_down(x, tie_top + TIE_HEIGHT / 2, "vddh")
stub_up(0.0, island_tie + TIE_HEIGHT / 2, "vddh")

# ----------------------------------------------------------------------------
# Tracks and ports
# ----------------------------------------------------------------------------
# Every track spans its farthest stub on both sides, so that the stubs of
# one side cross the same tracks as their mirror images.
for index, net in enumerate(TRACKS):
    half = (WIDE_WIDTH if net in WIDE else TRACK_WIDTH) / 2
    y = track_y(index)
    span = max(abs(x) for x in reach[index]) + 0.25
    box("metal3", -span, y - half, span, y + half)

for net in ("inp", "inn", "clk", "out", "vddh", "vss"):
    index = TRACKS.index(net)
    label(net, (min(reach[index]) + max(reach[index])) / 2, track_y(index))

layout.write(output)

# ----------------------------------------------------------------------------
# osc_tail_dac.py    tail DAC unit array, switches and bias filter
# ----------------------------------------------------------------------------
import klayout.db as db

# ----------------------------------------------------------------------------
# Placement of the unit array
# ----------------------------------------------------------------------------
# R iref diode, B base, 4 to 0 the bits. Top row first, one character a
# unit. The three short rows are centred, half a pitch in, so that every
# group has its centroid on the array's centre without spare units. Each
# row gets one dummy at either end.
PLAN = """
4 3 4 B B B 2 B 4 4 4 3 3 4 B
2 1 4 3 4 3 4 2 B 4 2 4 B 4 B
4 4 3 B 4 B 0 4 2 4 3 4 B 3 B
4 1 4 B 3 B B R 4 4 4 B B 2
3 4 3 1 3 R B R B 3 1 3 4 3
2 B B 4 4 4 0 R 0 3 B 4 1 4
B 3 B 4 3 4 2 4 B B 4 B 3 4 4
B 4 B 4 2 4 B 2 4 3 4 3 4 1 2
B 4 3 3 4 4 4 B 2 B B B 4 3 4
"""

# drain net and its M2 track slot in each row
NETS = {"R": "iref", "B": "db", "4": "d4", "3": "d3", "2": "d2", "1": "d1", "0": "d0"}
SLOTS = ["db", "d4", "d3", "d2", "d1", "iref", "d0"]
UNITS = {"R": 4, "B": 35, "4": 48, "3": 24, "2": 12, "1": 6, "0": 3}

# The three tracks over the units' active belong to nets found in every row.
# They run the whole row, so that every unit has the same Metal2 above it.
FULL_ROW = ("db", "d4", "d3")

# switch of each drain net: gate port, PCell width and fingers
SWITCHES = [("db", "sw_base", "20u", 4),
            ("d4", "sw4",     "16u", 4),
            ("d3", "sw3",     "8u",  2),
            ("d2", "sw2",     "4u",  1),
            ("d1", "sw1",     "2u",  1),
            ("d0", "sw0",     "1u",  1)]

# ----------------------------------------------------------------------------
# Geometry in nm
# ----------------------------------------------------------------------------
PITCH_X    = 3000           # unit pitch along a row
PITCH_Y    = 4800           # row pitch
TRACK_Y    = 150            # first M2 track, over the unit's active
TRACK_DY   = 500
STRIP_Y    = 1400           # gate poly strip, 0.4 um tall
TIE_Y      = -1200          # substrate tie below each row, 0.5 um tall
TIE_LEFT   = -3900
TIE_RIGHT  = 50900
VSS_X      = -4000          # M1 vss spine, 1 um wide
IREF_X     = -2700          # M3 iref bus, 0.5 um wide
NBIAS_X    = -1700          # M3 nbias spine, 0.5 um wide
BUS_X      = 51900          # first M3 drain bus, 1 um pitch
SWITCH_X   = 46000          # first switch
SWITCH_GAP = 600            # between switches
SWITCH_Y   = -10000         # switch active bottom
STRAP_Y    = -2000          # first switch strap, 0.5 um pitch downwards
RSIL_AT    = (-6500, 1200)
CMIM_AT    = (200, -22100)
CMIM_SIDE  = 20000

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
          "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
          "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("osc_tail_dac")


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(x1, y1, x2, y2))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def via1(x, y):
    square("m1", x, y, 145)
    square("via1", x, y, 95)
    square("m2", x, y, 145)


def via2(x, y):
    square("via2", x, y, 95)
    square("m3", x, y, 145)


def stack(x, y, names):
    for name in names:
        square(name, x, y, 95 if name.startswith("via") else 300)


def label(name, text, x, y, half=100):
    number = LAYERS[name][0]
    top.shapes(layout.layer(number, 2)).insert(db.Box(x - half, y - half, x + half, y + half))
    top.shapes(layout.layer(number, 25)).insert(db.Text(text, x, y))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
    return cell


def extents(cell, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    return sorted((shape.bbox().left, shape.bbox().right) for shape in region.each())

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------

rows = [line.split() for line in PLAN.strip().splitlines()][::-1]
width = max(len(line) for line in rows)
shifts = [(width - len(line)) * PITCH_X // 2 for line in rows]

# centroid of each group in half pitches about the array's centre
for kind, count in UNITS.items():
    spots = [(2 * c + width - len(line), 2 * r) for r, line in enumerate(rows) for c, mark in enumerate(line)
             if mark == kind]
    centre = [sum(spot[axis] for spot in spots) for axis in (0, 1)]
    assert len(spots) == count and centre == [(width - 1) * count, (len(rows) - 1) * count], kind

unit = layout.create_cell("nmos", "SG13_dev", {"w": "1u", "l": "2u", "ng": 1})
spans = {net: [None, None] for net in SLOTS}
reach = {}
for r, line in enumerate(rows):
    y0 = r * PITCH_Y
    for c, mark in enumerate(["-"] + line + ["-"]):
        x0 = shifts[r] + c * PITCH_X
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x0, y0)))
        box("m1", x0 + 70, y0 - 650, x0 + 230, y0)

        # Dummy gates go to vss, not nbias, so that LVS drops the dummies
        # as shorted devices and the schematic needs none.
        if mark == "-":
            box("m1", x0 + 2450, y0 - 650, x0 + 2610, y0)
            box("poly", x0 + 340, y0 - 600, x0 + 2340, y0 - 180)
            box("cont", x0 + 1260, y0 - 530, x0 + 1420, y0 - 370)
            box("m1", x0 + 1210, y0 - 650, x0 + 1470, y0 - 320)
            continue

        # unit: gate to the row strip, drain to its track
        net = NETS[mark]
        track = y0 + TRACK_Y + TRACK_DY * SLOTS.index(net)
        box("poly", x0 + 340, y0 + 1180, x0 + 2340, y0 + STRIP_Y)
        box("m1", x0 + 2450, y0, x0 + 2610, track)
        via1(x0 + 2530, track)
        lowest, highest = spans[net]
        spans[net] = [min(lowest or track, track), max(highest or track, track)]
        left, right = reach.get((net, r), (0 if net in FULL_ROW else x0 + 2385, x0 + 2675))
        reach[(net, r)] = (min(left, x0 + 2385), max(right, x0 + 2675))

# gate strips, each contacted at its left end
for r, line in enumerate(rows):
    y0 = r * PITCH_Y
    box("poly", -1000, y0 + STRIP_Y, shifts[r] + len(line) * PITCH_X + 2340, y0 + STRIP_Y + 400)
    box("cont", -930, y0 + STRIP_Y + 120, -770, y0 + STRIP_Y + 280)
    box("m1", NBIAS_X + 50, y0 + STRIP_Y + 60, -700, y0 + STRIP_Y + 340)
    box("m2", NBIAS_X, y0 + STRIP_Y, NBIAS_X + 500, y0 + STRIP_Y + 400)
    via1(NBIAS_X + 250, y0 + STRIP_Y + 200)
    via2(NBIAS_X + 250, y0 + STRIP_Y + 200)

# substrate ties under every row and above the last
for r in range(len(rows) + 1):
    y0 = r * PITCH_Y + TIE_Y
    box("activ", TIE_LEFT, y0, TIE_RIGHT, y0 + 500)
    box("psd", TIE_LEFT - 30, y0 - 30, TIE_RIGHT + 30, y0 + 530)
    box("m1", VSS_X, y0 - 50, TIE_RIGHT, y0 + 550)
    for x in range(TIE_LEFT + 200, TIE_RIGHT - 200, 1000):
        box("cont", x, y0 + 170, x + 160, y0 + 330)
box("m1", VSS_X, TIE_Y - 50, VSS_X + 1000, len(rows) * PITCH_Y + TIE_Y + 550)
label("m1", "vss", VSS_X + 500, 4 * PITCH_Y)

# ----------------------------------------------------------------------------
# Drain tracks and buses
# ----------------------------------------------------------------------------
# iref leaves to the left beside the filter, the other nets to the right.

buses = {net: BUS_X + 1000 * k + 250 for k, (net, *_) in enumerate(SWITCHES)}
buses["iref"] = IREF_X + 250
for (net, r), (left, right) in sorted(reach.items()):
    track = r * PITCH_Y + TRACK_Y + TRACK_DY * SLOTS.index(net)
    x = buses[net]
    box("m2", min(left, x - 250), track - 130, max(right, x + 250), track + 130)
    via2(x, track)

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------
# Side by side on one tail bar. Even diffusion columns take the bit's drain
# net, odd ones the tail.

tail_ends = []
origin = SWITCH_X
for k, (net, gate, width, fingers) in enumerate(SWITCHES):
    cell = pcell("nmos", origin, SWITCH_Y, w=width, l="0.13u", ng=fingers)
    height = cell.bbox().top - 180
    strap = STRAP_Y - 500 * k
    columns = [(left + right) // 2 + origin for left, right in extents(cell, "m1")]
    for j, x in enumerate(columns):
        if j % 2 == 0:
            box("m1", x - 80, SWITCH_Y + height, x + 80, strap)
            via1(x, strap)
        else:
            box("m1", x - 80, SWITCH_Y - 850, x + 80, SWITCH_Y)
            via1(x, SWITCH_Y - 850)
            tail_ends.append(x)
    ends = columns[::2] + [buses[net]]
    box("m2", min(ends) - 145, strap - 130, max(ends) + 250, strap + 130)
    via2(buses[net], strap)
    spans[net][0] = strap

    # gate fingers to a bar, contacted below the device's middle
    middle = origin + cell.bbox().width() // 2
    fingers_x = [(left + origin, right + origin) for left, right in extents(cell, "poly")]
    for left, right in fingers_x:
        box("poly", left, SWITCH_Y - 1300, right, SWITCH_Y - 180)
    box("poly", min(fingers_x[0][0], middle - 200), SWITCH_Y - 1700,
        max(fingers_x[-1][1], middle + 200), SWITCH_Y - 1300)
    box("cont", middle - 80, SWITCH_Y - 1580, middle + 80, SWITCH_Y - 1420)
    box("m1", middle - 200, SWITCH_Y - 1640, middle + 200, SWITCH_Y - 1360)
    via1(middle, SWITCH_Y - 1500)
    box("m2", middle - 250, SWITCH_Y - 1750, middle + 250, SWITCH_Y - 1250)
    label("m2", gate, middle, SWITCH_Y - 1500)
    origin += cell.bbox().width() + SWITCH_GAP

box("m2", tail_ends[0] - 145, SWITCH_Y - 1000, tail_ends[-1] + 145, SWITCH_Y - 700)
label("m2", "tail", (tail_ends[0] + tail_ends[-1]) // 2, SWITCH_Y - 850)
for net, *_ in SWITCHES:
    lowest, highest = spans[net]
    x = buses[net]
    box("m3", x - 250, lowest - 145, x + 250, highest + 145)

# ----------------------------------------------------------------------------
# Bias filter
# ----------------------------------------------------------------------------
# rsil from iref up to nbias beside the array, cmim from nbias to vss below it

rsil_x, rsil_y = RSIL_AT
pcell("rsil", rsil_x, rsil_y, w="1u", l="40u")
box("m2", rsil_x + 20, rsil_y - 330, IREF_X + 500, rsil_y - 70)
via1(rsil_x + 500, rsil_y - 200)
via2(IREF_X + 250, rsil_y - 200)
top_contact = rsil_y + 40200
box("m2", rsil_x + 20, top_contact - 130, NBIAS_X + 500, top_contact + 130)
via1(rsil_x + 500, top_contact)
via2(NBIAS_X + 250, top_contact)
lowest, highest = spans["iref"]
box("m3", IREF_X, min(lowest, rsil_y - 200) - 145, IREF_X + 500, max(highest, rsil_y - 200) + 145)
label("m3", "iref", IREF_X + 250, (lowest + rsil_y) // 2)

cmim_x, cmim_y = CMIM_AT
pcell("cmim", cmim_x, cmim_y, w="20u", l="20u")

# bottom plate up to the lowest tie
plate_x = cmim_x + CMIM_SIDE // 2
box("m5", plate_x - 300, cmim_y + CMIM_SIDE, plate_x + 300, TIE_Y + 550)
stack(plate_x, TIE_Y + 250, ("via4", "m4", "via3", "m3", "via2", "m2", "via1"))

# top plate left to the nbias spine
tap_y = cmim_y + CMIM_SIDE // 2
box("tm1", NBIAS_X - 570, tap_y - 820, cmim_x + 1000, tap_y + 820)
square("topvia1", NBIAS_X + 250, tap_y, 210)
square("m5", NBIAS_X + 250, tap_y, 310)
stack(NBIAS_X + 250, tap_y, ("via4", "m4", "via3"))
box("m3", NBIAS_X, tap_y - 300, NBIAS_X + 500, top_contact + 145)
label("m3", "nbias", NBIAS_X + 250, TIE_Y - 3000)

layout.write(output)

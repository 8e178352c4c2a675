# ----------------------------------------------------------------------------
# osc_peak_detector.py    layout of the replica peak detector
# ----------------------------------------------------------------------------
import klayout.db as db

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Sizes follow ip/osc_peak_detector.spice. A strip is one PCell whose fingers
# belong to several devices, told apart by the nets of their diffusions.
FOLLOWERS     = {"w": "78u",  "l": "1u",    "ng": 12}
FOLLOWER_END  = {"w": "6.5u", "l": "1u",    "ng": 1}
SINKS         = {"w": "26u",  "l": "2u",    "ng": 26}
SINK_END      = {"w": "1u",   "l": "2u",    "ng": 1}
PMOS_ROW      = {"w": "160u", "l": "2u",    "ng": 16}
FEED_PMOS     = {"w": "20u",  "l": "1u",    "ng": 4}
PULLUPS       = {"w": "2u",   "l": "0.13u", "ng": 2}
SWITCH        = {"w": "2u",   "l": "0.13u", "ng": 1}
SWITCH_MIRROR = {"w": "8u",   "l": "0.13u", "ng": 2}
CASCODE       = {"w": "32u",  "l": "0.5u",  "ng": 8}
STACK_TOP     = {"w": "8u",   "l": "0.5u",  "ng": 2}
STACK_BOTTOM  = {"w": "4u",   "l": "2u",    "ng": 4}
HOLD          = {"w": "18u",  "l": "18u"}
R_SEGMENT     = {"w": "2u",   "l": "56.37u"}
R_SEGMENTS    = 8

# ----------------------------------------------------------------------------
# Orders
# ----------------------------------------------------------------------------
# Followers, one letter a finger: P tank_p, N tank_n, R replica. All three
# have their centroid on the axis, and the row mirrors P into N.
FOLLOWER_ORDER = "PNRRNPNPRRPN"

# nbias copies, one letter a drain diffusion: A sink_det, B sink_ref,
# M mirror, F feed. The end diffusions carry one finger, the others two, so
# each sink is an end finger and one pair.
SINK_ORDER     = "AFMBMMMMMMAMFB"

# PMOS mirror in two rows, one letter a drain diffusion: D diode, S source
PMOS_LOWER     = "SDDSSDDS"
PMOS_UPPER     = "DSSDDSSD"

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------
# Rows bottom to top. Every device diffusion reaches the Metal3 tracks of
# the band beside it on a vertical Metal2 stub; Metal4 risers join a net's
# bands, and the hold capacitors sit over the PMOS rows.
RING_X        = 36.0
RING_BOTTOM   = -2.2
RING_TOP      = 95.8
RING_WIDTH    = 0.6
R_ROW         = 1.5
R_PITCH       = 3.0
SINK_TIE      = 30.6
SINK_Y        = 32.0
SMALL_Y       = 44.2
LOWER_Y       = 54.0
PULLUP_Y      = 63.0
NTAP_Y        = 64.8
UPPER_Y       = 66.6
FOLLOWER_Y    = 84.0
HOLD_Y        = 56.5
HOLD_X        = 1.2
HOLD_TAB      = 17.5
HOLD_GROUND_Y = 60.0

TRACK_PITCH   = 0.8
BANDS = {
    "sink":     (34.4, ["nbias", "mirror_drain", "sink_det", "sink_ref", "feed_gate", "vss",
                        "stack_mid", "mirror_top", "pmos_gate", "feed_pmos", "det", "ref"]),
    "middle":   (49.6, ["stack_top", "det_en", "pmos_gate", "feed_pmos", "threshold"]),
    "upper":    (78.0, ["threshold", "pmos_gate", "feed_pmos", "stack_top"]),
    "follower": (81.2, ["vddh", "det", "ref"]),
    "gate":     (91.8, ["threshold", "vss", "tank_p", "tank_n", "vss_top"]),
}

# Metal4 risers
RISERS = {"det": -HOLD_TAB, "ref": HOLD_TAB, "threshold": -27.0, "vddh": -30.0,
          "pmos_gate": 27.5, "feed_pmos": 29.0, "stack_top": 30.5}
TANK_X        = 1.5

# small devices, left edge of each
SMALL_X = {"switch_det": -14.0, "switch_feed": -12.0, "stack_bottom": -10.0,
           "stack_top": 1.0, "cascode": 3.66, "switch_mirror": 11.6, "switch_ref": 13.53}
SIDE_X        = 20.5

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("osc_peak_detector")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "activ":  (1, 0),   "poly":   (5, 0),   "cont":   (6, 0),   "nwell":  (31, 0),
    "metal1": (8, 0),   "via1":   (19, 0),  "metal2": (10, 0),  "via2":   (29, 0),
    "metal3": (30, 0),  "via3":   (49, 0),  "metal4": (50, 0),  "via4":   (66, 0),
    "metal5": (67, 0),  "topvia1": (125, 0), "topmetal1": (126, 0),
    "text1":  (8, 25),  "text3":  (30, 25), "text4":  (50, 25)}.items()}

wires = []
buses = {}


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(layer, net, x1, y1, x2, y2):
    """A routed shape, kept for the short check at the end."""
    box(layer, x1, y1, x2, y2)
    wires.append((layer, net, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(LAYERS[layer]).insert(db.DText(text, x, y))


def place(params, name, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, x, y)))
    return cell


def track(band, net):
    base, nets = BANDS[band]
    return base + TRACK_PITCH * nets.index(net)


def reach(band, net, x):
    """Stretch a band's bus of one net to x."""
    y = track(band, net)
    low, high = buses.get((net, y), (x, x))
    buses[(net, y)] = (min(low, x), max(high, x))
    return y


def stub(band, net, x, y):
    """Metal2 from y to the net's track, with a Via2 on it."""
    target = reach(band, net, x)
    wire("metal2", net, x - 0.13, min(y, target) - 0.15, x + 0.13, max(y, target) + 0.15)
    square("via2", x, target, 0.19)


def geometry(params):
    length = float(params["l"].rstrip("u"))
    width = float(params["w"].rstrip("u")) / params["ng"]
    return length, width, length + 0.38


def column_x(x0, params, index):
    return x0 + 0.15 + index * geometry(params)[2]


def finger_x(x0, params, index):
    length, _, pitch = geometry(params)
    return x0 + 0.34 + index * pitch + length / 2


def column(x, y0, height, band=None, net=None, reach_to=None):
    """Metal1 over a diffusion, stretched to reach_to, and a stub to band."""
    low, high = y0, y0 + height
    if reach_to is not None:
        low, high = min(low, reach_to), max(high, reach_to)
    box("metal1", x - 0.13, low, x + 0.13, high)
    if band is None:
        return
    vias = [y0 + height / 2] if height < 1.2 else \
        [y0 + 0.3 + 0.6 * k for k in range(int((height - 0.6) / 0.6) + 1)]
    for y in vias:
        square("via1", x, y, 0.19)
    target = track(band, net)
    stub(band, net, x, vias[-1] if target > y0 else vias[0])
    if len(vias) > 1:
        wire("metal2", net, x - 0.13, vias[0] - 0.15, x + 0.13, vias[-1] + 0.15)


def gate_pad(x, y_edge, direction, length, band, net):
    """Poly head, contact and via on one finger, and its stub."""
    half = max(length / 2, 0.18)
    centre = y_edge + direction * 0.48
    box("poly", x - length / 2, y_edge, x + length / 2, y_edge + direction * 0.3)
    box("poly", x - half, y_edge + direction * 0.3, x + half, y_edge + direction * 0.66)
    square("cont", x, centre, 0.16)
    box("metal1", x - 0.15, centre - 0.18, x + 0.15, centre + 0.18)
    square("via1", x, centre, 0.19)
    stub(band, net, x, centre)


def gate_bar(x0, params, y_edge, direction, strap_to=None):
    """Poly bar over every finger's end, and its Metal1 strap; the strap's middle."""
    length, _, pitch = geometry(params)
    left = min(x0 + 0.34, finger_x(x0, params, 0) - 0.15)
    right = max(x0 + 0.34 + (params["ng"] - 1) * pitch + length,
                finger_x(x0, params, params["ng"] - 1) + 0.15)
    near, far = y_edge + direction * 0.18, y_edge + direction * 0.58
    box("poly", left, near, right, far)
    middle = (near + far) / 2
    for index in range(params["ng"]):
        square("cont", finger_x(x0, params, index), middle, 0.16)
    box("metal1", left, middle - 0.16, strap_to if strap_to is not None else right, middle + 0.16)
    return middle


def stack(x, y, layers):
    for layer in layers:
        square(layer, x, y, 0.19 if layer.startswith("via") else 0.4)


# ----------------------------------------------------------------------------
# Threshold resistor
# ----------------------------------------------------------------------------
# Ten rows of rsil across the block: the outer two are dummies with both ends
# on vss, the eight between are R_th in series, joined at alternate ends.
half_length = float(R_SEGMENT["l"].rstrip("u")) / 2
head = half_length + 0.2
rows = [R_ROW + R_PITCH * k for k in range(R_SEGMENTS + 2)]
for y in rows:
    place(R_SEGMENT, "rsil", half_length, y - 1.0, rotation=1)

for k in range(1, R_SEGMENTS):
    x = head if k % 2 else -head
    box("metal1", x - 0.13, rows[k], x + 0.13, rows[k + 1])

for y in (rows[0], rows[-1]):
    box("metal1", -RING_X, y - 0.13, -head + 0.13, y + 0.13)
    box("metal1", head - 0.13, y - 0.13, RING_X, y + 0.13)

# vdd end out to the left edge, threshold end up its riser
for y, net in ((rows[1], "vdd"), (rows[R_SEGMENTS], "threshold")):
    square("via1", -head, y, 0.19)
    wire("metal2", net, -head - 0.13, y - 0.3, -head + 0.13, y + 0.3)
    square("via2", -head, y, 0.19)
x_end = -RING_X - RING_WIDTH
wire("metal3", "vdd", x_end, rows[1] - 0.18, -head + 0.2, rows[1] + 0.18)
label("text3", "vdd", x_end + 0.3, rows[1])
buses[("threshold", rows[R_SEGMENTS])] = (-head, RISERS["threshold"])

# ----------------------------------------------------------------------------
# nbias strip
# ----------------------------------------------------------------------------
# Sources drop on Metal1 to the tie below, drains rise into the sink band,
# and the gates join in one bar above.
strip_width = SINKS["ng"] * geometry(SINKS)[2] - 0.38 + 0.3
strip_x = -strip_width / 2
place(SINKS, "nmos", strip_x, SINK_Y)
sink_nets = {"A": "sink_det", "B": "sink_ref", "M": "mirror_drain", "F": "feed_gate"}
for index in range(SINKS["ng"] + 1):
    x = column_x(strip_x, SINKS, index)
    if index % 2:
        column(x, SINK_Y, 1.0, reach_to=SINK_TIE + 0.3)
    else:
        column(x, SINK_Y, 1.0, "sink", sink_nets[SINK_ORDER[index // 2]])
strap = gate_bar(strip_x, SINKS, SINK_Y + 1.0, 1)
x = column_x(strip_x, SINKS, 1)
square("via1", x, strap, 0.19)
stub("sink", "nbias", x, strap)
reach("sink", "nbias", x_end)
label("text3", "nbias", x_end + 0.3, track("sink", "nbias"))

# end dummies, every terminal on one Metal1 plate down to the tie
for x0 in (strip_x - 0.6 - 2.68, -strip_x + 0.6):
    place(SINK_END, "nmos", x0, SINK_Y)
    box("poly", x0 + 0.34, SINK_Y + 1.18, x0 + 2.34, SINK_Y + 1.58)
    square("cont", x0 + 1.34, SINK_Y + 1.38, 0.16)
    box("metal1", x0 + 0.02, SINK_Y + 1.2, x0 + 2.66, SINK_Y + 1.56)
    for side in (0.15, 2.53):
        column(x0 + side, SINK_Y, 1.0, reach_to=SINK_Y + 1.56)
        box("metal1", x0 + side - 0.13, SINK_TIE + 0.3, x0 + side + 0.13, SINK_Y)

tie = place({"w": f"{2 * RING_X - 0.8:.2f}u", "l": "0.6u"}, "ptap1", -RING_X + 0.4, SINK_TIE)
box("metal1", -RING_X, SINK_TIE, RING_X, SINK_TIE + 0.6)

# ----------------------------------------------------------------------------
# Switches, cascode and stacked diode
# ----------------------------------------------------------------------------
# All stand on SMALL_Y. Diffusions go down to the sink band, gates up to the
# middle band. The diode-connected drains reach their own gate strap.
x0 = SMALL_X["switch_det"]
place(SWITCH, "nmos", x0, SMALL_Y)
column(column_x(x0, SWITCH, 0), SMALL_Y, 2.0, "sink", "sink_det")
column(column_x(x0, SWITCH, 1), SMALL_Y, 2.0, "sink", "det")
gate_pad(finger_x(x0, SWITCH, 0), SMALL_Y + 2.18, 1, 0.13, "middle", "det_en")

x0 = SMALL_X["switch_feed"]
place(SWITCH, "nmos", x0, SMALL_Y)
column(column_x(x0, SWITCH, 0), SMALL_Y, 2.0, "sink", "feed_gate")
column(column_x(x0, SWITCH, 1), SMALL_Y, 2.0, "sink", "feed_pmos")
gate_pad(finger_x(x0, SWITCH, 0), SMALL_Y + 2.18, 1, 0.13, "middle", "det_en")

x0 = SMALL_X["switch_ref"]
place(SWITCH, "nmos", x0, SMALL_Y)
column(column_x(x0, SWITCH, 0), SMALL_Y, 2.0, "sink", "sink_ref")
column(column_x(x0, SWITCH, 1), SMALL_Y, 2.0, "sink", "ref")
gate_pad(finger_x(x0, SWITCH, 0), SMALL_Y + 2.18, 1, 0.13, "middle", "det_en")

x0 = SMALL_X["stack_bottom"]
place(STACK_BOTTOM, "nmos", x0, SMALL_Y)
strap = gate_bar(x0, STACK_BOTTOM, SMALL_Y + 1.0, 1)
for index in range(STACK_BOTTOM["ng"] + 1):
    if index % 2:
        column(column_x(x0, STACK_BOTTOM, index), SMALL_Y, 1.0, "sink", "stack_mid", reach_to=strap)
    else:
        column(column_x(x0, STACK_BOTTOM, index), SMALL_Y, 1.0, "sink", "vss")

# stack_top and the cascode share their gate bar
x0 = SMALL_X["stack_top"]
place(STACK_TOP, "nmos", x0, SMALL_Y)
place(CASCODE, "nmos", SMALL_X["cascode"], SMALL_Y)
cascode_right = finger_x(SMALL_X["cascode"], CASCODE, CASCODE["ng"] - 1) + 0.25
strap = gate_bar(x0, STACK_TOP, SMALL_Y + 4.0, 1, strap_to=cascode_right)
gate_bar(SMALL_X["cascode"], CASCODE, SMALL_Y + 4.0, 1)
box("poly", finger_x(x0, STACK_TOP, 1), SMALL_Y + 4.18,
    finger_x(SMALL_X["cascode"], CASCODE, 0), SMALL_Y + 4.58)
column(column_x(x0, STACK_TOP, 0), SMALL_Y, 4.0, "sink", "stack_mid")
column(column_x(x0, STACK_TOP, 1), SMALL_Y, 4.0, reach_to=strap)
column(column_x(x0, STACK_TOP, 2), SMALL_Y, 4.0, "sink", "stack_mid")
x = finger_x(x0, STACK_TOP, 0)
square("via1", x, strap, 0.19)
stub("middle", "stack_top", x, strap)
for index in range(CASCODE["ng"] + 1):
    net = "mirror_top" if index % 2 else "mirror_drain"
    column(column_x(SMALL_X["cascode"], CASCODE, index), SMALL_Y, 4.0, "sink", net)

x0 = SMALL_X["switch_mirror"]
place(SWITCH_MIRROR, "nmos", x0, SMALL_Y)
for index, net in enumerate(("mirror_top", "pmos_gate", "mirror_top")):
    column(column_x(x0, SWITCH_MIRROR, index), SMALL_Y, 4.0, "sink", net)
strap = gate_bar(x0, SWITCH_MIRROR, SMALL_Y + 4.0, 1)
x = column_x(x0, SWITCH_MIRROR, 1)
square("via1", x, strap, 0.19)
stub("middle", "det_en", x, strap)

# ----------------------------------------------------------------------------
# PMOS mirror, feed PMOS and pull-ups
# ----------------------------------------------------------------------------
# Two rows of the diode and the source, sources on a shared n-tap between
# them; the diode drains join the gate strap of their own row.
row_width = PMOS_ROW["ng"] * geometry(PMOS_ROW)[2] - 0.38 + 0.3
row_x = -row_width / 2
for y0, order, direction, band in ((LOWER_Y, PMOS_LOWER, -1, "middle"),
                                   (UPPER_Y, PMOS_UPPER, 1, "upper")):
    place(PMOS_ROW, "pmos", row_x, y0)
    edge = y0 + 10.0 if direction > 0 else y0
    strap = gate_bar(row_x, PMOS_ROW, edge, direction)
    for index in range(PMOS_ROW["ng"] + 1):
        x = column_x(row_x, PMOS_ROW, index)
        if index % 2 == 0:
            column(x, y0, 10.0, reach_to=NTAP_Y + 0.5)
        elif order[index // 2] == "D":
            column(x, y0, 10.0, reach_to=strap)
        else:
            column(x, y0, 10.0, band, "threshold")
    x = finger_x(row_x, PMOS_ROW, PMOS_ROW["ng"] // 2)
    square("via1", x, strap, 0.19)
    stub(band, "pmos_gate", x, strap)

# feed diode (drain 1) and feed source (drain 3) in one strip
place(FEED_PMOS, "pmos", SIDE_X, UPPER_Y)
strap = gate_bar(SIDE_X, FEED_PMOS, UPPER_Y + 5.0, 1)
for index in range(FEED_PMOS["ng"] + 1):
    x = column_x(SIDE_X, FEED_PMOS, index)
    if index == 1:
        column(x, UPPER_Y, 5.0, reach_to=strap)
    elif index == 3:
        column(x, UPPER_Y, 5.0, "upper", "stack_top")
    else:
        column(x, UPPER_Y, 5.0, reach_to=NTAP_Y + 0.5)
x = finger_x(SIDE_X, FEED_PMOS, 0)
square("via1", x, strap, 0.19)
stub("upper", "feed_pmos", x, strap)

# pull-ups, a shared vddh source between their drains
place(PULLUPS, "pmos", SIDE_X, PULLUP_Y)
strap = gate_bar(SIDE_X, PULLUPS, PULLUP_Y, -1, strap_to=SIDE_X + 2.3)
column(column_x(SIDE_X, PULLUPS, 0), PULLUP_Y, 1.0, "middle", "pmos_gate")
column(column_x(SIDE_X, PULLUPS, 1), PULLUP_Y, 1.0, reach_to=NTAP_Y + 0.5)
column(column_x(SIDE_X, PULLUPS, 2), PULLUP_Y, 1.0, "middle", "feed_pmos")
x = SIDE_X + 2.1
square("via1", x, strap, 0.19)
stub("middle", "det_en", x, strap)

# well and its tie to vddh
ntap_left, ntap_right = row_x - 0.3, SIDE_X + 6.2
place({"w": f"{ntap_right - ntap_left:.2f}u", "l": "1u"}, "ntap1", ntap_left, NTAP_Y)
box("nwell", row_x - 0.6, LOWER_Y - 0.9, ntap_right + 0.6, UPPER_Y + 10.9)
vddh_x = row_x - 1.4
box("metal1", vddh_x - 0.2, NTAP_Y + 0.1, ntap_left + 0.5, NTAP_Y + 0.9)
stack(vddh_x, NTAP_Y + 0.5, ("via1", "metal2", "via2"))
buses[("vddh", NTAP_Y + 0.5)] = (x_end, vddh_x)
label("text3", "vddh", x_end + 0.3, NTAP_Y + 0.5)

# ----------------------------------------------------------------------------
# Followers
# ----------------------------------------------------------------------------
follower_width = FOLLOWERS["ng"] * geometry(FOLLOWERS)[2] - 0.38 + 0.3
follower_x = -follower_width / 2
place(FOLLOWERS, "nmos", follower_x, FOLLOWER_Y)
for index in range(FOLLOWERS["ng"] + 1):
    x = column_x(follower_x, FOLLOWERS, index)
    if index % 2 == 0:
        net = "vddh"
    else:
        net = "ref" if FOLLOWER_ORDER[index - 1] == "R" else "det"
    column(x, FOLLOWER_Y, 6.5, "follower", net)
gate_nets = {"P": "tank_p", "N": "tank_n", "R": "threshold"}
for index, role in enumerate(FOLLOWER_ORDER):
    gate_pad(finger_x(follower_x, FOLLOWERS, index), FOLLOWER_Y + 6.68, 1, 1.0, "gate", gate_nets[role])

# end dummies, tied to the ring on one Metal1 plate
for x0, ring in ((follower_x - 0.6 - 1.68, -RING_X), (-follower_x + 0.6, RING_X)):
    place(FOLLOWER_END, "nmos", x0, FOLLOWER_Y)
    box("poly", x0 + 0.34, FOLLOWER_Y - 0.18, x0 + 1.34, FOLLOWER_Y - 0.7)
    square("cont", x0 + 0.84, FOLLOWER_Y - 0.45, 0.16)
    for side in (0.15, 1.53):
        column(x0 + side, FOLLOWER_Y, 6.5, reach_to=FOLLOWER_Y - 0.7)
    box("metal1", x0 + 0.02, FOLLOWER_Y - 0.7, x0 + 1.66, FOLLOWER_Y - 0.3)
    box("metal1", ring, FOLLOWER_Y - 0.7, x0 + 0.83, FOLLOWER_Y - 0.3)

# tank lines up to the top edge, mirrored about the axis
for net, x in (("tank_p", -TANK_X), ("tank_n", TANK_X)):
    y = reach("gate", net, x)
    square("via3", x, y, 0.19)
    wire("metal4", net, x - 0.15, y - 0.2, x + 0.15, RING_TOP + RING_WIDTH)
    label("text4", net, x, RING_TOP + 0.3)

# ----------------------------------------------------------------------------
# Hold capacitors
# ----------------------------------------------------------------------------
# Both alike, mirrored about the axis: the top plate drops to its riser
# below the capacitor, the bottom plate goes out to the ring on Metal5.
for sign, net in ((-1, "det"), (1, "ref")):
    left = -HOLD_X - 18.0 if sign < 0 else HOLD_X
    place(HOLD, "cmim", left, HOLD_Y)
    x, y = sign * HOLD_TAB, HOLD_Y - 1.7
    box("topmetal1", x - 0.82, y - 0.82, x + 0.82, HOLD_Y + 0.6)
    square("topvia1", x, y, 0.42)
    square("metal5", x, y, 0.62)
    square("via4", x, y, 0.19)
    ring = sign * (RING_X + RING_WIDTH / 2)
    plate = left + 18.6 if sign > 0 else left - 0.6
    box("metal5", plate, HOLD_GROUND_Y - 0.5, ring + sign * 0.35, HOLD_GROUND_Y + 0.5)
    stack(ring, HOLD_GROUND_Y, ("via4", "metal4", "via3", "metal3", "via2", "metal2", "via1"))

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------
height = RING_TOP - RING_BOTTOM - RING_WIDTH - 0.8
strip = {"w": f"{2 * (RING_X + RING_WIDTH):.2f}u", "l": f"{RING_WIDTH}u"}
post = {"w": f"{RING_WIDTH}u", "l": f"{height:.2f}u"}
for y in (RING_BOTTOM, RING_TOP):
    place(strip, "ptap1", -RING_X - RING_WIDTH, y)
    box("metal1", -RING_X - RING_WIDTH, y, RING_X + RING_WIDTH, y + RING_WIDTH)
for x in (-RING_X - RING_WIDTH, RING_X):
    place(post, "ptap1", x, RING_BOTTOM + RING_WIDTH + 0.4)
    box("metal1", x, RING_BOTTOM, x + RING_WIDTH, RING_TOP + RING_WIDTH)
label("text1", "vss", 0.0, RING_BOTTOM + RING_WIDTH / 2)

# vss tracks down onto the posts
for band, net in (("sink", "vss"), ("gate", "vss"), ("gate", "vss_top")):
    y = track(band, net)
    sides = (-1, 1) if band == "gate" else (-1,)
    for sign in sides:
        x = sign * (RING_X + RING_WIDTH / 2)
        reach(band, net, x)
        stack(x, y, ("via2", "metal2", "via1"))

# ----------------------------------------------------------------------------
# Risers, buses and pins
# ----------------------------------------------------------------------------
for net, x in RISERS.items():
    ys = [y for (name, y) in buses if name == net]
    for y in ys:
        reach_x = buses[(net, y)]
        buses[(net, y)] = (min(reach_x[0], x), max(reach_x[1], x))
        square("via3", x, y, 0.19)
    low, high = min(ys), max(ys)
    if net in ("det", "ref"):
        low = RING_BOTTOM + 0.2
        label("text4", net, x, RING_BOTTOM + 0.3)
    wire("metal4", net, x - 0.15, low - 0.2, x + 0.15, high + 0.2)

reach("middle", "det_en", x_end)
label("text3", "det_en", x_end + 0.3, track("middle", "det_en"))

for (net, y), (low, high) in buses.items():
    wire("metal3", net, low - 0.2, y - 0.18, high + 0.2, y + 0.18)

# ----------------------------------------------------------------------------
# Short check
# ----------------------------------------------------------------------------
# Every pair of routed shapes of two nets on one metal must keep 0.21 um.
SAME = {"vss_top": "vss"}
for index, (layer, net, x1, y1, x2, y2) in enumerate(wires):
    for other in wires[index + 1:]:
        if other[0] != layer or SAME.get(other[1], other[1]) == SAME.get(net, net):
            continue
        dx = max(other[2] - x2, x1 - other[4])
        dy = max(other[3] - y2, y1 - other[5])
        if max(dx, dy) < 0.21:
            raise RuntimeError(f"{layer}: {net} and {other[1]} too close near ({x1:.2f}, {y1:.2f})")

layout.write(output)

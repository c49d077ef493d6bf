# Draws luzsh_core from the kit's PCells and writes its GDS (default build/gds/luzsh_core.gds).

import math
import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_TECH = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT_TECH)
sys.path[:0] = [f"{KLAYOUT_TECH}/python",
                f"{KLAYOUT_TECH}/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# device sizes in um, w as the total over all fingers, as in the schematic
GM_W, GM_L, GM_FINGERS = 160.0, 0.13, 32
SWITCH_W, SWITCH_L, SWITCH_FINGERS = 50.0, 0.13, 10
OUT_W, OUT_L, OUT_FINGERS = 1344.0, 0.5, 168
DIODE_W, DIODE_L, DIODE_FINGERS = 48.0, 0.5, 6
BLEED_W, BLEED_L, BLEED_FINGERS = 24.0, 0.13, 4

# the output device is split over TAIL_ROWS rows, half of each row on either side of
# the middle unit; the middle unit is the diode in the centre row and a shorted dummy
# of the same size in the others
TAIL_ROWS = 3
TAIL_END_DUMMIES = 2
END_DUMMIES = 1

# floorplan, um
GM_UNIT_GAP = 1.0
SWITCH_GAP = 1.0
SWITCH_TRACK = 0.9
SWITCH_TRACK_OFFSET = 1.7
# the outer phases' LO buses keep further from their shields than the inner ones,
# which makes up for their longer branches
OUTER_PHASE_GAP = 0.7
GM_TRACK = 2.0
GM_END_INSET = 1.3
GM_GATE_TRACK = 1.0
TAIL_TRACK = 2.0
TAIL_TRACK_OFFSETS = (-9.0, -3.0, 3.0, 9.0)
IREF_TRACK = 1.0
IREF_TRACK_OFFSET = 6.0
HOLD_TRACK = 1.0
BLEED_GAP = 0.6
BLEED_TRACK = 0.9
BAR = 0.8
BUS = 1.2
DRAIN_BUS = 0.9
BUS_GAP = 0.6
# GP keeps further from SP and SN than GN does from SN, for the same reason
GP_GAP = 1.0
DRAIN_BUS_GAP = 1.5
RING_HALF_WIDTH = 37.3
TAP = 0.78

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
PSD = (14, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("luzsh_core")


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(
        db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def cuts(layer, x0, y0, x1, y1, size=0.19, space=0.22, margin=0.06, side_margin=None):
    """Fills a box with a centred grid of cuts, at least one each way."""
    side_margin = margin if side_margin is None else side_margin
    x0, x1, y0, y1 = x0 + side_margin, x1 - side_margin, y0 + margin, y1 - margin
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x = left + i * pitch
            y = bottom + j * pitch
            rect(layer, x, y, x + size, y + size)


def gridded_cuts(layer, x0, y0, x1, y1, size=0.19, pitch=0.5, margin=0.06):
    """Cuts in columns on one grid over the whole cell and in rows centred on the
    bar, so that the arrays of two straps that overlap on one bar coincide; the
    pitch keeps the spacing that arrays wider than three cuts need."""
    first = math.ceil((x0 + margin) / pitch - 1e-6)
    last = math.floor((x1 - margin - size) / pitch + 1e-6)
    rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    if last < first or y1 - y0 < size + 2 * margin:
        raise SystemExit(f"no room for a cut in ({x0}, {y0}; {x1}, {y1})")
    for i in range(first, last + 1):
        for j in range(rows):
            rect(layer, i * pitch, bottom + j * pitch, i * pitch + size, bottom + j * pitch + size)


def label(layer, name, x, y, port=True):
    if port:
        rect(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        target = PIN[layer]
    else:
        target = TEXT[layer]
    top.shapes(layout.layer(*target)).insert(db.Text(name, db.Trans(db.Vector(nm(x), nm(y)))))


def place(name, params, x, y, rotation=db.Trans.R0):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, db.Vector(nm(x), nm(y)))))


def um(value):
    return f"{round(value, 4):g}u"


class Device:
    """One nmos or pmos PCell; stripes are numbered from the left, even ones are sources."""

    def __init__(self, x, y, finger_width, length, fingers, kind="nmos"):
        self.x, self.y = x, y
        self.length, self.fingers = length, fingers
        self.height = finger_width
        self.pitch = length + 0.38
        self.right = x + fingers * self.pitch + 0.3
        self.top = y + finger_width
        place(kind, {"w": um(finger_width * fingers), "l": um(length), "ng": fingers}, x, y)

    def stripe(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate_centre(self, k):
        return self.x + 0.34 + k * self.pitch + self.length / 2

    @property
    def centre(self):
        return (self.x + self.right) / 2

    @property
    def sources(self):
        return list(range(0, self.fingers + 1, 2))

    @property
    def drains(self):
        return list(range(1, self.fingers + 1, 2))


def device_width(length, fingers):
    return fingers * (length + 0.38) + 0.3


def strap_bar(device, stripes, y0, y1):
    """Joins the given stripes with a Metal2 bar over the device."""
    xs = [device.stripe(k) for k in stripes]
    rect(METAL2, min(xs) - 0.3, y0, max(xs) + 0.3, y1)
    for x in xs:
        rect(METAL1, x - 0.105, y0, x + 0.105, y1)
        cuts(VIA1, x - 0.105, y0, x + 0.105, y1, margin=0.05, side_margin=0.01)


def gate_bar(device, first, last, side):
    """Poly bar across the finger ends with one contact per finger, and its Metal1 bar.

    Returns the Metal1 bar's y range.
    """
    if side == "top":
        poly = (device.top + 0.18, device.top + 0.51)
        contact = (device.top + 0.28, device.top + 0.44)
        metal = (device.top + 0.20, device.top + 0.56)
    else:
        poly = (device.y - 0.51, device.y - 0.18)
        contact = (device.y - 0.44, device.y - 0.28)
        metal = (device.y - 0.56, device.y - 0.20)
    left = device.gate_centre(first)
    right = device.gate_centre(last)
    half = max(0.15, device.length / 2)
    rect(GATPOLY, left - half, poly[0], right + half, poly[1])
    for k in range(first, last + 1):
        x = device.gate_centre(k)
        rect(CONT, x - 0.08, contact[0], x + 0.08, contact[1])
    rect(METAL1, left - 0.13, metal[0], right + 0.13, metal[1])
    return metal


def gate_tap(x0, x1, bar):
    """Via1 and Via2 stack from a Metal1 gate bar to a Metal3 strap over x0..x1."""
    rect(METAL2, x0, bar[0], x1, bar[1])
    cuts(VIA1, x0, bar[0], x1, bar[1])
    cuts(VIA2, x0, bar[0], x1, bar[1])


def land(x0, x1, y0, y1):
    """Via2 array where a Metal3 strap crosses a Metal2 bar or bus."""
    gridded_cuts(VIA2, x0, y0, x1, y1)


def strap(x0, x1, y0, y1):
    rect(METAL3, x0, y0, x1, y1)


bus_reach = {}


def land_bus(name, bus, x0, x1):
    """Lands a strap on a bus, which is drawn later just past its outermost strap."""
    land(x0, x1, *bus)
    bus_reach[name] = max(bus_reach.get(name, 0.0), abs(x0), abs(x1))


def draw_bus(name, bus):
    span = bus_reach[name] + 0.3
    rect(METAL2, -span, bus[0], span, bus[1])
    return span


def tap_strip(y):
    """Horizontal ptap strip from y, its Metal1 carried out to the side strips."""
    place("ptap1", {"w": um(2 * RING_HALF_WIDTH), "l": um(TAP)}, -RING_HALF_WIDTH, y)
    rect(METAL1, -RING_HALF_WIDTH - 0.5 - TAP + 0.14, y + 0.09, RING_HALF_WIDTH + 0.5 + TAP - 0.14, y + 0.69)
    return (y + 0.09, y + 0.69)


def shorted_dummy(x, y, finger_width, length, gate_side, tap_metal, kind="nmos"):
    """A one-finger dummy on its own diffusion, gate and both stripes on the tap's net."""
    device = Device(x, y, finger_width, length, END_DUMMIES, kind)
    bar = gate_bar(device, 0, END_DUMMIES - 1, gate_side)
    low = min(bar[0], tap_metal[0], device.y)
    high = max(bar[1], tap_metal[1], device.top)
    for k in range(END_DUMMIES + 1):
        s = device.stripe(k)
        rect(METAL1, s - 0.08, low, s + 0.08, high)
    rect(METAL1, device.stripe(0) - 0.08, bar[0], device.stripe(END_DUMMIES) + 0.08, bar[1])
    return device


def check_sizes():
    for name, width, fingers in (("gm", GM_W, GM_FINGERS), ("switch", SWITCH_W, SWITCH_FINGERS),
                                 ("output", OUT_W, OUT_FINGERS), ("diode", DIODE_W, DIODE_FINGERS),
                                 ("bleeder", BLEED_W, BLEED_FINGERS)):
        finger = width / fingers
        if abs(finger * 100 - round(finger * 100)) > 1e-6 or finger < 0.3:
            raise SystemExit(f"{name}: finger width {finger} um draws a broken PCell")
    if OUT_FINGERS % (2 * TAIL_ROWS) or (OUT_FINGERS // (2 * TAIL_ROWS)) % 2:
        raise SystemExit("output fingers must split into an even count on each side of every row")
    if DIODE_FINGERS % 2 or TAIL_ROWS % 2 == 0:
        raise SystemExit("the diode needs an even finger count and a centre row")
    if abs(OUT_W / OUT_FINGERS - DIODE_W / DIODE_FINGERS) > 1e-9:
        raise SystemExit("output and diode fingers must be the same width to share a row")
    if BLEED_FINGERS % 4:
        raise SystemExit("each bleeder's half on either side of the axis needs an even finger count")


def check_schematic():
    """Stops when a size here differs from the schematic's, finger count included."""
    folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice")
    expected = {
        ("luzsh_gm", name): (GM_W, GM_L, GM_FINGERS) for name in ("XMP1", "XMP2", "XMN1", "XMN2")}
    expected.update({
        ("luzsh_quad", name): (SWITCH_W, SWITCH_L, SWITCH_FINGERS) for name in ("XM0", "XM90", "XM180", "XM270")})
    expected[("luzsh_tail", "XMD")] = (DIODE_W, DIODE_L, DIODE_FINGERS)
    expected[("luzsh_tail", "XMO")] = (OUT_W, OUT_L, OUT_FINGERS)
    expected.update({("luzsh_bleed", name): (BLEED_W, BLEED_L, BLEED_FINGERS) for name in ("XMBP", "XMBN")})
    found = set()
    for cell in {cell for cell, _ in expected}:
        with open(os.path.join(folder, f"{cell}.spice")) as netlist:
            for line in netlist:
                words = line.split()
                if not words or (cell, words[0]) not in expected:
                    continue
                values = dict(word.split("=", 1) for word in words if "=" in word)
                drawn = expected[(cell, words[0])]
                given = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")),
                         int(values["ng"]) if "ng" in values else None)
                if any(abs(a - b) > 1e-9 for a, b in zip(drawn[:2], given[:2])) or drawn[2] != given[2]:
                    raise SystemExit(f"{cell} {words[0]}: drawn as {drawn}, schematic has {given}")
                found.add((cell, words[0]))
    if found != set(expected):
        raise SystemExit(f"not in the schematic: {sorted(set(expected) - found)}")


check_sizes()
check_schematic()

gm_finger = GM_W / GM_FINGERS
switch_finger = SWITCH_W / SWITCH_FINGERS
tail_finger = OUT_W / OUT_FINGERS
side_fingers = OUT_FINGERS // (2 * TAIL_ROWS)

ring_left = -RING_HALF_WIDTH - 0.5 - TAP
ring_right = RING_HALF_WIDTH + 0.5 + TAP
bus_left = ring_left + 0.14
bus_right = ring_right - 0.14
gm_width = device_width(GM_L, GM_FINGERS)
switch_width = device_width(SWITCH_L, SWITCH_FINGERS)
switch_pitch = switch_width + SWITCH_GAP

# tail rows
tail_row_pitch = tail_finger + 2.2
tail_taps = []
tail_devices = []
tail_pitch = OUT_L + 0.38
tail_fingers = 2 * TAIL_END_DUMMIES + 2 * side_fingers + DIODE_FINGERS
tail_left = -(tail_fingers * tail_pitch + 0.3) / 2
centre_row = TAIL_ROWS // 2
bottom_tap = tap_strip(0.0)
tail_taps.append(bottom_tap)

for row in range(TAIL_ROWS):
    y = 1.3 + row * tail_row_pitch
    below = tail_taps[-1]
    x = tail_left
    units = []
    for kind, fingers in (("dummy", TAIL_END_DUMMIES), ("out", side_fingers),
                          ("middle", DIODE_FINGERS), ("out", side_fingers),
                          ("dummy", TAIL_END_DUMMIES)):
        units.append((kind, Device(x, y, tail_finger, OUT_L, fingers)))
        x += fingers * tail_pitch
    dummy_left, out_left, middle, out_right, dummy_right = (unit for _, unit in units)
    diode = middle if row == centre_row else None

    # sources, and every stripe of a dummy, run down to the tap strip
    for kind, device in units:
        stripes = device.sources if kind == "out" or device is diode else range(device.fingers + 1)
        for k in stripes:
            s = device.stripe(k)
            rect(METAL1, s - 0.08, below[0], s + 0.08, device.top)

    # gate bars; the dummies' gates join their outer stripe
    if diode:
        iref_bar = gate_bar(out_left, 0, 2 * side_fingers + DIODE_FINGERS - 1, "top")
    else:
        iref_bar = gate_bar(out_left, 0, side_fingers - 1, "top")
        gate_bar(out_right, 0, side_fingers - 1, "top")
        bar = gate_bar(middle, 0, DIODE_FINGERS - 1, "top")
        s = middle.stripe(DIODE_FINGERS // 2)
        rect(METAL1, s - 0.08, middle.top, s + 0.08, bar[1])
    for device, outer in ((dummy_left, 0), (dummy_right, TAIL_END_DUMMIES)):
        bar = gate_bar(device, 0, TAIL_END_DUMMIES - 1, "top")
        s = device.stripe(outer)
        rect(METAL1, min(s - 0.08, device.gate_centre(0) - 0.13), bar[0],
             max(s + 0.08, device.gate_centre(TAIL_END_DUMMIES - 1) + 0.13), bar[1])
        rect(METAL1, s - 0.08, device.top, s + 0.08, bar[1])

    # drains
    drain_bar = (y + 0.3, y + tail_finger - 0.3)
    for device in (out_left, out_right):
        strap_bar(device, device.drains, *drain_bar)
    if diode:
        strap_bar(diode, diode.drains, *drain_bar)

    tail_devices.append({"out": (out_left, out_right), "diode": diode,
                         "drain_bar": drain_bar, "iref_bar": iref_bar})
    tail_taps.append(tap_strip((row + 1) * tail_row_pitch))

tail_top_tap_y = TAIL_ROWS * tail_row_pitch

# the diode's drain leaves the tail on the axis as HOLD, which ends under the IREF bus
hold_top = tail_top_tap_y + TAP + 0.6
iref_bus = (hold_top + 0.6, hold_top + 1.4)
tail_bus = (iref_bus[1] + 0.6, iref_bus[1] + 3.6)

# output straps through all tail rows to TAIL, gate straps to IREF
first = tail_devices[0]
for side in (0, 1):
    units = [row["out"][side] for row in tail_devices]
    centre = units[0].centre
    sign = -1 if side == 0 else 1
    for offset in TAIL_TRACK_OFFSETS:
        x = centre + sign * offset
        x0, x1 = x - TAIL_TRACK / 2, x + TAIL_TRACK / 2
        strap(x0, x1, first["drain_bar"][0], tail_bus[1])
        for row in tail_devices:
            land(x0, x1, *row["drain_bar"])
        land_bus("TAIL", tail_bus, x0, x1)
    x = centre - sign * IREF_TRACK_OFFSET
    x0, x1 = x - IREF_TRACK / 2, x + IREF_TRACK / 2
    strap(x0, x1, first["iref_bar"][0], iref_bus[1])
    for row in tail_devices:
        gate_tap(x0, x1, row["iref_bar"])
    land_bus("IREF", iref_bus, x0, x1)
iref_span = draw_bus("IREF", iref_bus)
tail_span = draw_bus("TAIL", tail_bus)

diode_row = tail_devices[centre_row]
strap(-HOLD_TRACK / 2, HOLD_TRACK / 2, diode_row["drain_bar"][0], hold_top)
land(-HOLD_TRACK / 2, HOLD_TRACK / 2, *diode_row["drain_bar"])

# transconductor buses, from the tail upwards: SP and GP reach out to the P units,
# SN and GN stay inside the P units' straps, so that no strap crosses the other half's bus
sp_bus = (tail_bus[1] + BUS_GAP, tail_bus[1] + BUS_GAP + BUS)
gp_bus = (sp_bus[1] + GP_GAP, sp_bus[1] + GP_GAP + 0.6)
sn_bus = (gp_bus[1] + GP_GAP, gp_bus[1] + GP_GAP + BUS)
gn_bus = (sn_bus[1] + BUS_GAP, sn_bus[1] + BUS_GAP + 0.6)
gm_y = gn_bus[1] + 0.96
gm_top_tap = tap_strip(gm_y + gm_finger + 0.5)
dn_bus = (gm_top_tap[1] + BUS_GAP, gm_top_tap[1] + BUS_GAP + DRAIN_BUS)
dp_bus = (dn_bus[1] + DRAIN_BUS_GAP, dn_bus[1] + DRAIN_BUS_GAP + DRAIN_BUS)
gm_buses = {"SP": sp_bus, "GP": gp_bus, "SN": sn_bus, "GN": gn_bus, "DN": dn_bus, "DP": dp_bus}
unit_pitch = gm_width + GM_UNIT_GAP

# transconductor row, ABBA: P N N P
gm_units = []
for index, half in enumerate("PNNP"):
    x = (index - 2) * unit_pitch + GM_UNIT_GAP / 2
    gm_units.append((half, Device(x, gm_y, gm_finger, GM_L, GM_FINGERS)))
for x in (-2 * unit_pitch - GM_UNIT_GAP / 2 - device_width(GM_L, END_DUMMIES), 2 * unit_pitch + GM_UNIT_GAP / 2):
    shorted_dummy(x, gm_y, gm_finger, GM_L, "bottom", gm_top_tap)

gm_source_bar = (gm_y + 0.2, gm_y + 0.2 + BAR)
gm_drain_bar = (gm_y + gm_finger - 0.2 - BAR, gm_y + gm_finger - 0.2)
for half, device in gm_units:
    strap_bar(device, device.sources, *gm_source_bar)
    strap_bar(device, device.drains, *gm_drain_bar)
    bar = gate_bar(device, 0, GM_FINGERS - 1, "bottom")
    gate, source, drain = ("G" + half, "S" + half, "D" + half)

    # one strap a terminal keeps the source node's wiring small: the gate at the
    # centre, drain and source at the end that faces the other half, so that the
    # DP and DN buses come out nearly as long as each other
    x0, x1 = device.centre - GM_GATE_TRACK / 2, device.centre + GM_GATE_TRACK / 2
    gate_tap(x0, x1, bar)
    strap(x0, x1, gm_buses[gate][0], bar[1])
    land_bus(gate, gm_buses[gate], x0, x1)
    if half == "P":
        end = min(abs(device.x), abs(device.right)) + GM_END_INSET
    else:
        end = max(abs(device.x), abs(device.right)) - GM_END_INSET
    x = math.copysign(end, device.centre)
    x0, x1 = x - GM_TRACK / 2, x + GM_TRACK / 2
    strap(x0, x1, gm_drain_bar[0], gm_buses[drain][1])
    land(x0, x1, *gm_drain_bar)
    land_bus(drain, gm_buses[drain], x0, x1)
    strap(x0, x1, gm_buses[source][0], gm_source_bar[1])
    land(x0, x1, *gm_source_bar)
    land_bus(source, gm_buses[source], x0, x1)
    if half == "P":
        drain_bus_limit = end - GM_TRACK / 2 - 0.8

# switch rows; each column holds one switch of each quad, and each LO net's two
# switches are mirror images in one row
#   column       -3       -1       +1       +3
#   upper row   P 0      N 90     P 90     N 0
#   lower row   N 180    P 270    N 270    P 180
SWITCHES = {
    ("upper", -3): ("P", "G0", "QPA"), ("upper", -1): ("N", "G90", "QNB"),
    ("upper", 1): ("P", "G90", "QPB"), ("upper", 3): ("N", "G0", "QNA"),
    ("lower", -3): ("N", "G180", "QNA"), ("lower", -1): ("P", "G270", "QPB"),
    ("lower", 1): ("N", "G270", "QNB"), ("lower", 3): ("P", "G180", "QPA"),
}

lower_tap = tap_strip(dp_bus[1] + 0.6)
lower_y = lower_tap[1] + 0.61
lower_gate = (lower_y + switch_finger + 0.20, lower_y + switch_finger + 0.56)
bleed_finger = BLEED_W / BLEED_FINGERS
bleed_y = lower_tap[1] + 0.74
bleed_top = bleed_y + bleed_finger

# gate channel, from the lower row up: G270 inner, G180, G0, G90 inner, each between
# two VSS shields; it starts over the bleeders' gate bars, which are taller than the switches'
channel = max(lower_gate[1], bleed_top + 0.56) + 0.4
gate_buses = {}
shields = []
order = ("shield", "G270", "shield", "G180", "shield", "G0", "shield", "G90", "shield")
for name, above in zip(order, order[1:] + ("",)):
    height = 0.4 if name == "shield" else 0.6
    if name == "shield":
        shields.append((channel, channel + height))
    else:
        gate_buses[name] = (channel, channel + height)
    channel += height + (OUTER_PHASE_GAP if {name, above} & {"G0", "G180"} else 0.4)
upper_y = channel + 0.56
upper_tap = tap_strip(upper_y + switch_finger + 0.52)

for y0, y1 in shields:
    rect(METAL2, bus_left, y0, bus_right, y1)
    for x in (bus_left, bus_right - 0.5):
        cuts(VIA1, x, y0, x + 0.5, y1, margin=0.02)

rails = {}
rail_y = upper_tap[1] + 0.6
for name in ("QPA", "QPB", "QNA", "QNB"):
    rails[name] = (rail_y, rail_y + 1.5)
    rect(METAL2, bus_left, rail_y, bus_right, rail_y + 1.5)
    rail_y += 2.0
top_tap_y = rail_y + 0.1
tap_strip(top_tap_y)

source_buses = {"P": "DP", "N": "DN"}
switch_source_bar = {row: (y + 0.2, y + 0.2 + BAR) for row, y in (("upper", upper_y), ("lower", lower_y))}
switch_drain_bar = {row: (y + switch_finger - 0.2 - BAR, y + switch_finger - 0.2)
                    for row, y in (("upper", upper_y), ("lower", lower_y))}

for (row, column), (half, gate_net, drain_net) in SWITCHES.items():
    y = upper_y if row == "upper" else lower_y
    centre = column / 2 * switch_pitch
    device = Device(centre - switch_width / 2, y, switch_finger, SWITCH_L, SWITCH_FINGERS)
    strap_bar(device, device.sources, *switch_source_bar[row])
    strap_bar(device, device.drains, *switch_drain_bar[row])
    bar = gate_bar(device, 0, SWITCH_FINGERS - 1, "bottom" if row == "upper" else "top")

    # tracks, mirrored on the right: a carries the upper source down, b the lower
    # drain up, c the rest
    sign = 1 if column < 0 else -1
    track = {name: centre + sign * offset for name, offset in
             (("a", -SWITCH_TRACK_OFFSET), ("b", 0.0), ("c", SWITCH_TRACK_OFFSET))}

    def span(name):
        return track[name] - SWITCH_TRACK / 2, track[name] + SWITCH_TRACK / 2

    source_track, drain_track = ("a", "c") if row == "upper" else ("c", "b")
    source_name = source_buses[half]
    source_bus = gm_buses[source_name]
    x0, x1 = span(source_track)
    strap(x0, x1, source_bus[0], switch_source_bar[row][1])
    land(x0, x1, *switch_source_bar[row])
    land_bus(source_name, source_bus, x0, x1)

    rail = rails[drain_net]
    x0, x1 = span(drain_track)
    strap(x0, x1, switch_drain_bar[row][0], rail[1])
    land(x0, x1, *switch_drain_bar[row])
    land(x0, x1, *rail)

    gate_bus = gate_buses[gate_net]
    x0, x1 = span("c")
    gate_tap(x0, x1, bar)
    if row == "upper":
        strap(x0, x1, gate_bus[0], bar[1])
    else:
        strap(x0, x1, bar[0], gate_bus[1])
    land_bus(gate_net, gate_bus, x0, x1)

for row, y, side, tap in (("upper", upper_y, "bottom", upper_tap), ("lower", lower_y, "top", lower_tap)):
    for x in (-2 * switch_pitch - SWITCH_GAP / 2 - device_width(SWITCH_L, END_DUMMIES),
              2 * switch_pitch + SWITCH_GAP / 2):
        shorted_dummy(x, y, switch_finger, SWITCH_L, side, tap)

# bleeders beside the lower switch row, just over the source-node buses; each side
# holds half of both, DN's half nearer the axis, between two shorted dummies, with
# its ntap on the outside
bleed_drain_pad = (bleed_y + 0.2, bleed_y + 0.2 + BAR)
bleed_source_bar = (bleed_drain_pad[1] + 0.6, bleed_drain_pad[1] + 0.6 + BAR)
vdd_bus = bleed_source_bar
vb_bus = (vdd_bus[1] + 0.6, vdd_bus[1] + 1.2)
switch_row_end = 2 * switch_pitch + SWITCH_GAP / 2 + device_width(SWITCH_L, END_DUMMIES)
bleed_reach = {}

for sign in (-1, 1):
    spans = []
    offset = switch_row_end + 0.62
    for width in (device_width(BLEED_L, END_DUMMIES), device_width(BLEED_L, BLEED_FINGERS),
                  device_width(BLEED_L, END_DUMMIES), TAP):
        spans.append((offset, offset + width) if sign > 0 else (-offset - width, -offset))
        offset += width + BLEED_GAP
    rect(NWELL, sign * (switch_row_end + 0.31), bleed_y - 0.31, sign * (offset - BLEED_GAP + 0.31), bleed_top + 0.31)
    rect(PSD, min(spans[0][0], spans[2][0]) - 0.18, bleed_y - 0.3, max(spans[0][1], spans[2][1]) + 0.18, bleed_top + 0.3)

    bleeder = Device(spans[1][0], bleed_y, bleed_finger, BLEED_L, BLEED_FINGERS, "pmos")
    strap_bar(bleeder, bleeder.sources, *bleed_source_bar)
    for x0, _ in (spans[0], spans[2]):
        dummy = shorted_dummy(x0, bleed_y, bleed_finger, BLEED_L, "top", (bleed_y, bleed_top), "pmos")
        strap_bar(dummy, range(END_DUMMIES + 1), *bleed_source_bar)

    # ntap and sources on the Metal2 bar, stacked up to the VDD bus over the ntap
    tap_x0, tap_x1 = spans[3]
    place("ntap1", {"w": um(TAP), "l": um(bleed_finger - 0.5)}, tap_x0, bleed_y + 0.5)
    rect(METAL2, min(spans[0][0], tap_x0), bleed_source_bar[0], max(spans[0][1], tap_x1), bleed_source_bar[1])
    cuts(VIA1, tap_x0 + 0.14, bleed_source_bar[0], tap_x1 - 0.14, bleed_source_bar[1])
    cuts(VIA2, tap_x0, vdd_bus[0], tap_x1, vdd_bus[1])
    rect(METAL3, tap_x0, vdd_bus[0], tap_x1, vdd_bus[1])
    cuts(VIA3, tap_x0, vdd_bus[0], tap_x1, vdd_bus[1])
    bleed_reach["VDD"] = max(abs(tap_x0), abs(tap_x1))

    # one short strap from each drain stripe down to its bus; the inner half leans
    # towards the axis and the outer half away from it, so DP and DN straps stay
    # apart. DN takes the innermost and outermost stripes, which keeps its straps
    # clear of the P unit's DP strap that rises under the middle of the bleeder.
    drains = sorted(bleeder.drains, key=lambda k: abs(bleeder.stripe(k)))
    half = len(drains) // 2
    names = ["DN"] + ["DP"] * half + ["DN"] * (half - 1)
    for index, (k, name) in enumerate(zip(drains, names)):
        x = bleeder.stripe(k)
        rect(METAL1, x - 0.105, bleed_drain_pad[0], x + 0.105, bleed_drain_pad[1])
        cuts(VIA1, x - 0.105, bleed_drain_pad[0], x + 0.105, bleed_drain_pad[1], margin=0.05, side_margin=0.01)
        away = -sign if index < half else sign
        x0, x1 = sorted((x - away * 0.15, x + away * (BLEED_TRACK - 0.15)))
        bus = gm_buses[name]
        rect(METAL2, x0, bleed_drain_pad[0], x1, bleed_drain_pad[1])
        strap(x0, x1, bus[0], bleed_drain_pad[1])
        land(x0, x1, *bleed_drain_pad)
        land_bus(name, bus, x0, x1)

    # gate, down to the VB_BLEED bus
    bar = gate_bar(bleeder, 0, BLEED_FINGERS - 1, "top")
    x0, x1 = bleeder.centre - BLEED_TRACK / 2, bleeder.centre + BLEED_TRACK / 2
    gate_tap(x0, x1, bar)
    strap(x0, x1, vb_bus[0], bar[1])
    cuts(VIA3, x0, vb_bus[0], x1, vb_bus[1])
    bleed_reach["VB_BLEED"] = abs(bleeder.centre) + BLEED_TRACK / 2

for name, bus in (("VDD", vdd_bus), ("VB_BLEED", vb_bus)):
    rect(METAL4, -bleed_reach[name], bus[0], bleed_reach[name], bus[1])
    label(METAL4, name, 0.0, sum(bus) / 2)

# DN runs on towards the P straps, as far as they let it, to match DP
bus_reach["DN"] = max(bus_reach["DN"], drain_bus_limit - 0.3)

# GN and the inner phases' buses run on as far as the other nets' straps let them,
# to carry as much metal as GP and the outer phases' buses
bus_reach["GN"] = max(bus_reach["GN"], drain_bus_limit - 0.3)
outer_gate_strap = 1.5 * switch_pitch - SWITCH_TRACK_OFFSET - SWITCH_TRACK / 2
for name in ("G90", "G270"):
    bus_reach[name] = outer_gate_strap - 0.9
spans = {name: draw_bus(name, bus) for name, bus in list(gm_buses.items()) + list(gate_buses.items())}

# side strips of the tap ring
place("ptap1", {"w": um(TAP), "l": um(top_tap_y - TAP - 1.0)}, ring_left, TAP + 0.5)
place("ptap1", {"w": um(TAP), "l": um(top_tap_y - TAP - 1.0)}, ring_right - TAP, TAP + 0.5)
for x in (ring_left + 0.14, ring_right - 0.64):
    rect(METAL1, x, 0.09, x + 0.5, top_tap_y + 0.69)

# labels
label(METAL1, "VSS", 0.0, (bottom_tap[0] + bottom_tap[1]) / 2)
label(METAL3, "HOLD", 0.0, hold_top - 0.3)
label(METAL2, "TAIL", -tail_span + 0.5, sum(tail_bus) / 2)
label(METAL2, "IREF", -iref_span + 0.5, sum(iref_bus) / 2)
for name in ("SP", "GP", "SN", "GN"):
    label(METAL2, name, -spans[name] + 0.5, sum(gm_buses[name]) / 2)
for name in ("DP", "DN"):
    label(METAL2, name, -spans[name] + 0.5, sum(gm_buses[name]) / 2, port=False)
for name, bus in gate_buses.items():
    label(METAL2, name, 0.0, sum(bus) / 2)
for name, rail in rails.items():
    label(METAL2, name, bus_left + 1.0, sum(rail) / 2)

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/luzsh_core.gds"
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
box = top.dbbox()
print(f"{output}: {box.width():.2f} x {box.height():.2f} um")

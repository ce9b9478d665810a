import os

import pya

# PARAMETERS
# Sizes as the schematic gives them (sumrix_tia, sumrix_core and sumrix_pair subcircuits)
INVERTER_N = {"w": "50u", "l": "0.2u", "ng": 20}    # XMN
INVERTER_P = {"w": "100u", "l": "0.2u", "ng": 40}   # XMP
FEEDBACK = {"w": "0.5u", "l": "70u"}                # XRF, rsil
SINK = {"w": "20u", "l": "2u", "ng": 4}             # XMSM, XMSD
DEGENERATION = {"w": "0.5u", "l": "3u"}             # XRSM, XRSD, rppd
DUMMY_CAP = {"w": "19.1u", "l": "19.1u"}            # XCD, cmim
LOAD = {"w": "0.5u", "l": "36u"}                    # XRDM, XRDD, rsil
PAIR = {"w": "56u", "l": "0.2u", "ng": 28}          # XMCM, XMCD
TAIL = {"w": "200u", "l": "0.2u", "ng": 80}         # XMT

# Rule values in um (SG13G2 Process Specification, layout rules)
CONT = 0.16          # Cnt.a
CONT_POLY = 0.07     # Cnt.d
VIA = 0.19           # V1.a, Vn.a
VIA_PAD = 0.29       # V1.a plus the 0.05 endcap of V1.c1 and Vn.c1 on each side
ENDCAP = 0.18        # Gat.c
POLY_SPACE = 0.18    # Gat.b
BUS = CONT + 2 * CONT_POLY                # gate strap, poly and Metal1
BUS_GAP = ENDCAP + POLY_SPACE             # from Activ to a strap that passes other gates' end caps
TRACK = 0.3          # Metal2 and Metal3 wires
LANDING = 0.4        # Metal2 to Metal4 pad inside a via stack, over the 0.144 um2 of Mn.d
TAP = 0.78           # ptap1 and ntap1 length
RESISTOR_PITCH = 0.8 # side by side rsil, so that their EXTBlock merges (EXTB.b)
NWELL_ACTIV = 0.31   # NW.c
NWELL_TAP = 0.24     # NW.e

# Floorplan columns (x, um)
X_IN = 1.0           # Metal3 spine of in
X_IND = 2.0          # Metal3 spine of ind
X_RAIL = 2.5         # left end of the tap rails
X_SOURCE = 3.0       # Metal2 riser from the inverter sources to the rails
X_RESISTOR = 3.0     # left end of the Rf bodies
X_INVERTER = 4.0
X_SINK = 4.2
X_CAP = 27.6
X_TM = 28.6          # Metal3 spines of the inverter outputs
X_TD = 29.6
X_PAIR = 31.0
X_LOAD = 31.5
X_CTLT = 47.2
X_TAIL_SOURCE = 47.9
X_TAIL = 48.5
X_PM = 68.8
X_PD = 69.8
X_CS = 72.8
X_VSS = 74.0         # Metal3 spine joining the two vss rails
X_EDGE = 75.5

# Floorplan spacings (um)
GAP = 0.6            # between neighbouring devices, and from a hung row to its rail
STRAP_CLEARANCE = 0.8  # from an inverter gate strap to the supply rail beside it
TD_CHANNEL = 1.2     # td wire above the top dummy Rf
CHANNEL_PITCH = 2.0  # tm wire above the td wire, far enough to keep their coupling low
LOAD_HEIGHT = 5.3    # first RD above the pair's Activ
Y_IND = 12.0         # ind wire under the sinks
TOP_METAL_PAD = 1.64 # TopMetal1 of a via_stack PCell (TM1.a)

# Metal2 track heights over a row (um above its Activ)
INVERTER_TRACKS = {"B": 0.45, "S": 1.25, "A": 2.05}    # sources between tm and td
PAIR_TRACKS = {"A": 0.35, "S": 1.0, "B": 1.65}        # cs between pm and pd
TAIL_TRACKS = {"D": 0.85, "S": 1.65}
SINK_DRAIN = 3.5

# LAYERS
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sumrix_core")

ACTIV, GATPOLY, CONTACT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
TOP_METAL = 126
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67}
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
PIN, LABEL = 2, 25


def um(value):
    return float(value.rstrip("u"))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def metal(level, x1, y1, x2, y2):
    box((METAL[level], 0), x1, y1, x2, y2)


def horizontal(level, y, x1, x2, width=TRACK):
    metal(level, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vertical(level, x, y1, y2, width=TRACK):
    metal(level, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def via(level, x, y):
    half, pad = VIA / 2, VIA_PAD / 2
    box(VIAS[level], x - half, y - half, x + half, y + half)
    metal(level, x - pad, y - pad, x + pad, y + pad)
    metal(level + 1, x - pad, y - pad, x + pad, y + pad)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)
    for level in range(low + 1, high):
        metal(level, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)


def pin(name, level, x1, y1, x2, y2):
    metal(level, x1, y1, x2, y2)
    box((METAL[level], PIN), x1, y1, x2, y2)
    top.shapes(layout.layer(METAL[level], LABEL)).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


# DEVICES
variants = {}


def device(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})
    return variants[key]


def place(cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))
    return pya.DTrans(rotation, False, x, y)


def shapes(cell, layer):
    found = {}
    iterator = cell.begin_shapes_rec(layout.layer(*layer))
    while not iterator.at_end():
        if iterator.shape().is_box() or iterator.shape().is_polygon():
            item = iterator.shape().dbbox().transformed(iterator.dtrans())
            found[(round(item.left, 3), round(item.bottom, 3), round(item.right, 3), round(item.top, 3))] = item
        iterator.next()
    return sorted(found.values(), key=lambda item: (item.left, item.bottom))


class Row:
    """Units of a MOS PCell side by side, sharing their outer source diffusion."""

    def __init__(self, kind, size, pattern, x0, y0, fingers=2, rows=1):
        for letter in set(pattern):
            assert pattern.count(letter) * fingers * rows == size["ng"], f"{pattern} does not make ng={size['ng']}"
        self.fingers = fingers
        self.width = um(size["w"]) * fingers / size["ng"]
        cell = device(kind, w=f"{self.width:g}u", l=size["l"], ng=self.fingers)
        strips, gates = shapes(cell, (METAL[1], 0)), shapes(cell, GATPOLY)
        self.pitch = strips[-1].left - strips[0].left
        self.step = self.pitch / self.fingers
        self.finger = max(item.height() for item in shapes(cell, ACTIV))
        self.length = um(size["l"])
        self.pattern, self.x0, self.y0 = pattern, x0, y0
        self.strip0, self.gate0 = strips[0].center().x, gates[0].center().x
        for index in range(len(pattern)):
            place(cell, x0 + index * self.pitch, y0)
        self.left = x0
        self.right = x0 + len(pattern) * self.pitch + (strips[0].right - strips[0].left) + 2 * strips[0].left

    def strips(self, letter=None, drains=True):
        found = []
        for index, unit in enumerate(self.pattern):
            for finger in range(self.fingers + 1):
                if (finger % 2 == 1) == drains and (letter is None or unit == letter):
                    found.append(self.x0 + self.strip0 + (index * self.fingers + finger) * self.step)
        return sorted(set(found))

    def gates(self, letter=None):
        return [self.x0 + self.gate0 + (index * self.fingers + finger) * self.step
                for index, unit in enumerate(self.pattern) if letter is None or unit == letter
                for finger in range(self.fingers)]

    def bus(self, letter=None, side="top", reach=None):
        """Gates of one kind up or down to a poly strap under a Metal1 strap; returns its centre y."""
        xs = self.gates(letter)
        if side == "top":
            low = self.y0 + self.finger + BUS_GAP
            for x in xs:
                box(GATPOLY, x - self.length / 2, self.y0 + self.finger, x + self.length / 2, low + BUS)
        else:
            low = self.y0 - BUS_GAP - BUS
            for x in xs:
                box(GATPOLY, x - self.length / 2, low, x + self.length / 2, self.y0)
        left = min(xs[0] - self.length / 2, xs[0] - CONT / 2 - CONT_POLY)
        right = max(xs[-1] + self.length / 2, xs[-1] + CONT / 2 + CONT_POLY)
        box(GATPOLY, left, low, right, low + BUS)
        for x in xs:
            box(CONTACT, x - CONT / 2, low + CONT_POLY, x + CONT / 2, low + CONT_POLY + CONT)
        reach = [left, right] + ([reach] if reach is not None else [])
        metal(1, min(reach), low, max(reach), low + BUS)
        return low + BUS / 2

    def track(self, y, xs, reach=()):
        """Metal2 track at row height y over the strips at xs, with a Via1 on each."""
        for x in xs:
            via(1, x, self.y0 + y)
        ends = list(xs) + list(reach)
        horizontal(2, self.y0 + y, min(ends), max(ends))
        return self.y0 + y


def tap(kind, x1, x2, y):
    place(device(kind, w=f"{x2 - x1:g}u", l=f"{TAP:g}u"), x1, y)


def resistor(kind, size, x_left, y_centre):
    """A straight resistor laid along x; returns the centres of its left and right Metal1 heads."""
    cell = device(kind, w=size["w"], l=size["l"])
    width, length = um(size["w"]), um(size["l"])
    # R90 turns the PCell's body (0, 0)-(w, l) into (-l, 0)-(0, w)
    trans = place(cell, x_left + length, y_centre - width / 2, 1)
    heads = [trans * item for item in shapes(cell, (METAL[1], 0))]
    heads = sorted(heads, key=lambda item: item.center().x)
    return heads[0], heads[-1]


# PLACEMENT
# Bottom band: the cmim sets its height, and the sinks with their rppd and the tail device hang
# under the lower vss rail
cap = device("cmim", w=DUMMY_CAP["w"], l=DUMMY_CAP["l"])
cap_plate = shapes(cap, (METAL[5], 0))[0]
cap_top = shapes(cap, (TOP_METAL, 0))[0]
place(cap, X_CAP, -cap_plate.bottom)
Y_LOW = cap_plate.height() + 0.3
tap("ptap1", X_RAIL, X_VSS + 0.4, Y_LOW)

sink_y = Y_LOW - GAP - um(SINK["w"]) / SINK["ng"]
sink_main = Row("nmos", SINK, "A", X_SINK, sink_y, fingers=SINK["ng"])
sink_dummy = Row("nmos", SINK, "A", sink_main.right + GAP, sink_y, fingers=SINK["ng"])

degeneration = device("rppd", w=DEGENERATION["w"], l=DEGENERATION["l"])
heads = shapes(degeneration, (METAL[1], 0))
head_low, head_high = heads[0].center(), heads[-1].center()
degeneration_y = Y_LOW - 0.7 - head_high.y     # keeps the rppd pSD 0.31 from the rail (pSD.b)
degeneration_x = [X_SINK - 2 * GAP - heads[0].width(), sink_dummy.right + GAP]
for x in degeneration_x:
    place(degeneration, x, degeneration_y)
degeneration_x = [x + head_low.x for x in degeneration_x]

tail_high = Row("nmos", TAIL, "A" * 20, X_TAIL, Y_LOW - GAP - um(TAIL["w"]) / TAIL["ng"], rows=2)
tail_low = Row("nmos", TAIL, "A" * 20, X_TAIL, tail_high.y0 - 2 * BUS_GAP - BUS - tail_high.finger, rows=2)

# Feedback resistors: main and dummy between two dummies tied to vss
y_dummy_low = Y_LOW + TAP + 1.0             # lowest Rf centre, clear of the rail's Activ and Metal1
rf_ends = {}
for index, name in enumerate(["dummy_low", "rf_dummy", "rf_main", "dummy_high"]):
    rf_ends[name] = resistor("rsil", FEEDBACK, X_RESISTOR, y_dummy_low + index * RESISTOR_PITCH)
y_td_channel = y_dummy_low + 3 * RESISTOR_PITCH + TD_CHANNEL
y_tm_channel = y_td_channel + CHANNEL_PITCH
Y_UP = y_tm_channel + GAP                     # upper vss rail
tap("ptap1", X_RAIL, X_VSS + 0.4, Y_UP)

# Top band: inverters (NMOS row, two PMOS rows), then the pair with its loads
y_n = Y_UP + TAP + STRAP_CLEARANCE + BUS + BUS_GAP
CENTROID = "ABBA"                             # A main, B dummy
inverter_n = Row("nmos", INVERTER_N, CENTROID * 5, X_INVERTER, y_n)
y_p1 = inverter_n.y0 + inverter_n.finger + 2 * BUS_GAP + BUS
inverter_p1 = Row("pmos", INVERTER_P, CENTROID * 5, X_INVERTER, y_p1, rows=2)
y_p2 = y_p1 + inverter_p1.finger + 2 * BUS_GAP + BUS
inverter_p2 = Row("pmos", INVERTER_P, CENTROID * 5, X_INVERTER, y_p2, rows=2)
y_ntap = y_p2 + inverter_p2.finger + BUS_GAP + BUS + STRAP_CLEARANCE
tap("ntap1", X_INVERTER, inverter_p2.right, y_ntap)
box(NWELL, X_INVERTER - NWELL_ACTIV, y_p1 - NWELL_ACTIV, inverter_p2.right + NWELL_ACTIV, y_ntap + TAP + NWELL_TAP)

# The pair sits so that its tm strap lands on the NMOS row's tm track at X_TM
pair_y = y_n + INVERTER_TRACKS["A"] - um(PAIR["w"]) / PAIR["ng"] - BUS_GAP - BUS / 2
pair = Row("nmos", PAIR, CENTROID * 7, X_PAIR, pair_y)
load_ends = {}
for index, name in enumerate(["load_dummy_side", "load_main_side"]):
    load_ends[name] = resistor("rsil", LOAD, X_LOAD, pair.y0 + LOAD_HEIGHT + index * RESISTOR_PITCH)


# ROUTING
def centre_y(item):
    return item.center().y


# Inverter gates: in on the straps above the NMOS row and above the top PMOS row, ind on the others
in_straps = [inverter_n.bus("A", "top", X_IN), inverter_p1.bus("A", "bottom", X_IN), inverter_p2.bus("A", "top", X_IN)]
ind_straps = [inverter_n.bus("B", "bottom", X_IND), inverter_p1.bus("B", "top", X_IND), inverter_p2.bus("B", "bottom", X_IND)]
for y in set(in_straps):
    stack(X_IN, y, 1, 3)
for y in set(ind_straps):
    stack(X_IND, y, 1, 3)

# Inverter drains and sources
tm_taps, td_taps = [], []
for row in (inverter_n, inverter_p1, inverter_p2):
    td_taps.append(row.track(INVERTER_TRACKS["B"], row.strips("B"), [X_TD]))
    tm_taps.append(row.track(INVERTER_TRACKS["A"], row.strips("A"), [X_TM]))
    row.track(INVERTER_TRACKS["S"], row.strips(drains=False), [X_SOURCE])
for y in tm_taps:
    via(2, X_TM, y)
for y in td_taps:
    via(2, X_TD, y)
rail_up = Y_UP + TAP / 2
rail_vdd = y_ntap + TAP / 2
vertical(2, X_SOURCE, rail_up, inverter_n.y0 + INVERTER_TRACKS["S"])
via(1, X_SOURCE, rail_up)
vertical(2, X_SOURCE, inverter_p1.y0 + INVERTER_TRACKS["S"], rail_vdd)
via(1, X_SOURCE, rail_vdd)
metal(1, 0.0, rail_vdd - 0.3, X_LOAD, rail_vdd + 0.3)
metal(1, 0.0, rail_up - 0.3, X_RAIL + 0.3, rail_up + 0.3)

# Pair: gates tm on the top strap and td on the bottom one, drains pm and pd, sources cs
tm_strap = pair.bus("A", "top", X_TM)
td_strap = pair.bus("B", "bottom", X_TD)
stack(X_TM, tm_strap, 1, 3)
stack(X_TD, td_strap, 1, 3)
cs_track = pair.track(PAIR_TRACKS["S"], pair.strips(drains=False), [X_CS])
pm_track = pair.track(PAIR_TRACKS["A"], pair.strips("A"), [X_EDGE])
pd_track = pair.track(PAIR_TRACKS["B"], pair.strips("B"), [X_EDGE])
via(2, X_CS, cs_track)
via(2, X_PM, pm_track)
via(2, X_PD, pd_track)

# Loads: vdd on the left ends, pm and pd on the right ends
left_main, right_main = load_ends["load_main_side"]
left_dummy, right_dummy = load_ends["load_dummy_side"]
vertical(1, left_dummy.center().x, left_dummy.bottom + 0.15, rail_vdd)
horizontal(1, centre_y(right_main), right_main.center().x, X_PM)
horizontal(1, centre_y(right_dummy), right_dummy.center().x, X_PD)
stack(X_PM, centre_y(right_main), 1, 3)
stack(X_PD, centre_y(right_dummy), 1, 3)
vertical(3, X_PM, pm_track, centre_y(right_main))
vertical(3, X_PD, pd_track, centre_y(right_dummy))

# tm and td down to the channel above the feedback resistors
vertical(3, X_TM, y_tm_channel, max(tm_taps))
vertical(3, X_TD, y_td_channel, max(td_taps))
via(2, X_TM, y_tm_channel)
via(2, X_TD, y_td_channel)
horizontal(2, y_tm_channel, X_TM, X_EDGE)
rf_dummy_left, rf_dummy_right = rf_ends["rf_dummy"]
horizontal(2, y_td_channel, X_TD, rf_dummy_right.center().x)

# Feedback resistor ends
rf_main_left, rf_main_right = rf_ends["rf_main"]
horizontal(1, centre_y(rf_main_left), X_IN, rf_main_left.center().x)
stack(X_IN, centre_y(rf_main_left), 1, 3)
horizontal(1, centre_y(rf_dummy_left), X_IND, rf_dummy_left.center().x)
stack(X_IND, centre_y(rf_dummy_left), 1, 3)
horizontal(1, centre_y(rf_main_right), rf_main_right.center().x, X_EDGE)
via(1, rf_dummy_right.center().x, centre_y(rf_dummy_right))
vertical(2, rf_dummy_right.center().x, centre_y(rf_dummy_right), y_td_channel)
for end in rf_ends["dummy_high"]:
    vertical(1, end.center().x, centre_y(end), rail_up)
rail_low = Y_LOW + TAP / 2
for end in rf_ends["dummy_low"]:
    vertical(1, end.center().x, rail_low, centre_y(end))

# Sinks: drains on in and ind, sources through the rppd to the lower rail
SINK_TRACKS = {"D": SINK_DRAIN, "S": degeneration_y + head_low.y - sink_y}
in_sink = sink_main.track(SINK_TRACKS["D"], sink_main.strips(), [X_IN])
sink_main.track(SINK_TRACKS["S"], sink_main.strips(drains=False), [degeneration_x[0]])
ind_sink = sink_dummy.track(SINK_TRACKS["D"], sink_dummy.strips())
sink_dummy.track(SINK_TRACKS["S"], sink_dummy.strips(drains=False), [degeneration_x[1]])
for x in degeneration_x:
    via(1, x, degeneration_y + head_low.y)
    vertical(1, x, degeneration_y + head_high.y, rail_low)
via(2, X_IN, in_sink)
vertical(3, X_IN, in_sink, max(in_straps))

# ind: dummy gates, dummy Rf, dummy sink and the cmim top plate
ind_via = X_CAP - 3 * GAP                     # clear of the bottom plate's Metal5
vertical(3, X_IND, Y_IND, max(ind_straps))
via(2, X_IND, Y_IND)
horizontal(2, Y_IND, X_IND, ind_via)
sink_dummy_drain = sink_dummy.strips()[0]
vertical(3, sink_dummy_drain, Y_IND, ind_sink)
via(2, sink_dummy_drain, Y_IND)
via(2, sink_dummy_drain, ind_sink)
place(device("via_stack", b_layer="Metal1", t_layer="TopMetal1"), ind_via, Y_IND)
box((TOP_METAL, 0), ind_via - TOP_METAL_PAD / 2, Y_IND - TOP_METAL_PAD / 2, X_CAP + cap_top.left + 0.5, Y_IND + TOP_METAL_PAD / 2)

# cmim bottom plate to the lower rail
plate_x = X_CAP + cap_plate.center().x
place(device("via_stack", b_layer="Metal1", t_layer="Metal5"), plate_x, rail_low)
metal(5, plate_x - 0.5, cap_plate.height() - 0.1, plate_x + 0.5, rail_low + 0.35)

# Sink gates
ctlm_strap = sink_main.bus(side="bottom", reach=0.0)
nbs_strap = sink_dummy.bus(side="bottom")
nbs_x = sink_dummy.gates()[-1]
stack(nbs_x, nbs_strap, 1, 3)
vertical(3, nbs_x, 0.15, nbs_strap)

# Tail: gates ctlt on the shared strap, drains cs, sources to the lower rail
ctlt_strap = tail_low.bus(side="top", reach=X_CTLT)
tail_high.bus(side="bottom")
cs_taps = [row.track(TAIL_TRACKS["D"], row.strips(), [X_CS]) for row in (tail_low, tail_high)]
sources = [row.track(TAIL_TRACKS["S"], row.strips(drains=False), [X_TAIL_SOURCE]) for row in (tail_low, tail_high)]
vertical(2, X_TAIL_SOURCE, min(sources), rail_low)
via(1, X_TAIL_SOURCE, rail_low)
for y in cs_taps:
    via(2, X_CS, y)
vertical(3, X_CS, min(cs_taps), cs_track)
stack(X_CTLT, ctlt_strap, 1, 3)
vertical(3, X_CTLT, 0.15, ctlt_strap)

# vss spine joining the two rails
stack(X_VSS, rail_low, 1, 3)
stack(X_VSS, rail_up, 1, 3)
vertical(3, X_VSS, rail_low, rail_up)

# PINS
pin("in", 3, 0.0, centre_y(rf_main_left) - 0.15, X_IN, centre_y(rf_main_left) + 0.15)
pin("ctlm", 1, 0.0, ctlm_strap - 0.15, 0.3, ctlm_strap + 0.15)
pin("nbs", 3, nbs_x - 0.15, 0.0, nbs_x + 0.15, 0.3)
pin("ctlt", 3, X_CTLT - 0.15, 0.0, X_CTLT + 0.15, 0.3)
pin("pm", 2, X_EDGE - 0.3, pm_track - 0.15, X_EDGE + 0.15, pm_track + 0.15)
pin("pd", 2, X_EDGE - 0.3, pd_track - 0.15, X_EDGE + 0.15, pd_track + 0.15)
pin("tm", 2, X_EDGE - 0.3, y_tm_channel - 0.15, X_EDGE + 0.15, y_tm_channel + 0.15)
pin("fb", 1, X_EDGE - 0.3, centre_y(rf_main_right) - 0.15, X_EDGE + 0.15, centre_y(rf_main_right) + 0.15)
pin("vdd", 1, 0.0, rail_vdd - 0.3, 0.6, rail_vdd + 0.3)
pin("vss", 1, 0.0, rail_up - 0.3, 0.6, rail_up + 0.3)

# OUTPUT
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/sumrix_core.gds")

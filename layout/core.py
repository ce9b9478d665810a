import os
from collections import defaultdict

import pya

# PARAMETERS
# Sizes as the schematic gives them (sumrix_tia, sumrix_core and sumrix_pair subcircuits)
INVERTER_N = {"w": "50u", "l": "0.2u", "ng": 20}    # XMN
INVERTER_P = {"w": "100u", "l": "0.2u", "ng": 40}   # XMP
TAP_RESISTOR = {"w": "0.5u", "l": "24.24u"}        # XRA, rsil
SPLIT_RESISTOR = {"w": "0.5u", "l": "29.97u"}      # XRB1, XRB2, rsil
LEG_SEGMENTS = [{"w": "0.5u", "l": "31.85u"},      # XL0S1 to XL0S16, rsil
                {"w": "0.5u", "l": "31.11u"},      # XL1S1 to XL1S8
                {"w": "0.5u", "l": "26.465u"}]     # XL2S1 to XL2S3
LEG_COUNTS = [16, 8, 3]
SWITCH_N = [{"w": "2u", "l": "0.25u", "ng": 1},    # XN0A, XN0B
            {"w": "4u", "l": "0.25u", "ng": 2},    # XN1A, XN1B
            {"w": "8u", "l": "0.25u", "ng": 4}]    # XN2A, XN2B
SWITCH_P = [{"w": "0.5u", "l": "0.25u", "ng": 1},  # XP0A, XP0B
            {"w": "1u", "l": "0.25u", "ng": 2},    # XP1A, XP1B
            {"w": "2u", "l": "0.25u", "ng": 4}]    # XP2A, XP2B
LOW_GAIN = {"w": "12u", "l": "0.3u", "ng": 2}      # XNL
TRIM_N = {"w": "0.5u", "l": "0.13u", "ng": 1}      # XI0N to XB2N, XILN, XBLN
TRIM_P = {"w": "1u", "l": "0.13u", "ng": 1}        # XI0P to XB2P, XILP, XBLP
SINK = {"w": "20u", "l": "2u", "ng": 4}             # XMSM, XMSD
DEGENERATION = {"w": "0.5u", "l": "3u"}             # XRSM, XRSD, rppd
LOW_GAIN_SINK = {"w": "6u", "l": "0.2u", "ng": 2}   # XMSL, XMSE
SINK_SWITCH = {"w": "10u", "l": "0.13u", "ng": 4}   # XSSL, XSSE
DUMMY_CAP = {"w": "19.1u", "l": "19.1u"}            # XCD, cmim
LOAD = {"w": "0.5u", "l": "34u"}                    # XRDM, XRDD, rsil
PAIR = {"w": "56u", "l": "0.2u", "ng": 28}          # XMCM, XMCD
TAIL = {"w": "200u", "l": "0.2u", "ng": 80}         # XMT

# Rule values in um (SG13G2 Process Specification, layout rules)
CONT = 0.16          # Cnt.a
CONT_POLY = 0.07     # Cnt.d
CONT_METAL = 0.05    # M1.c1, Metal1 endcap over Cont
VIA = 0.19           # V1.a, Vn.a
VIA_PAD = 0.29       # V1.a plus the 0.05 endcap of V1.c1 and Vn.c1 on each side
VIA_SIDE = 0.01      # V1.c
ENDCAP = 0.18        # Gat.c
POLY_SPACE = 0.18    # Gat.b
METAL_SPACE = 0.18   # M1.b
PAD = CONT + 2 * CONT_POLY                # poly pad around a gate contact
STRAP = METAL_SPACE + CONT / 2            # gate strap centre from the Activ: its Metal1, as tall as the
                                          # contacts, clears the strips' ends
STRAP_LOW = STRAP + VIA / 2 + VIA_SIDE - CONT / 2   # a strap with a slim Via1 on it
SHARED_GAP = round(STRAP_LOW + PAD / 2 + POLY_SPACE + ENDCAP + 0.025, 2)   # two rows sharing a strap:
                     # a dummy finger's pad on the strap and the facing row's end cap fit between
TRACK = 0.3          # Metal2 and Metal3 wires
LANDING = 0.4        # Metal2 to Metal4 pad inside a via stack, over the 0.144 um2 of Mn.d
TAP = 0.78           # ptap1 and ntap1 length
RAIL_TAP = 1.0       # length of the taps under the main rails
RESISTOR_PITCH = 0.8 # side by side rsil, so that their EXTBlock merges (EXTB.b)
NWELL_TAP = 0.24     # NW.e
TOP_METAL_PAD = 1.64 # TopMetal1 of a via_stack PCell (TM1.a)
JOIN = 0.3           # contact-free Activ where a ptap column meets a rail end to end

# Floorplan columns (x, um)
X_GUARD = 0.3        # ptap column along the left edge, beside the in spine
X_IN = 1.9           # Metal3 spine of in
X_IND = 3.4          # Metal3 spine of ind, 1.2 um clear of in
X_INVERTER = 4.4     # left end of the inverter rows (their dummy fingers)
X_NETWORK = 4.2      # left end of the longest feedback segments
X_SINK = 4.6         # left end of the sink rows

# Floorplan spacings (um)
GAP = 0.6            # between neighbouring devices, and from a hung row to its rail
STRAP_CLEARANCE = 0.8  # from a gate strap to the rail beside it
WELL_GAP = 0.5       # NWell to the ptap ring (NW.f asks 0.24)
WELL_MARGIN = 1.2    # NWell beyond the Activ of the PMOS dummy fingers (NW.c asks 0.31)
TD_CHANNEL = 1.2     # td wire above the top dummy strip
CHANNEL_PITCH = 2.0  # tm wire above the td wire, far enough to keep their coupling low
CHANNEL_RAIL = 2.0   # tm wire below the upper vss rail
LOAD_HEIGHT = 3.6    # first RD strip above the pair's Activ
RAIL = 1.0           # Metal2 over the main rails; with their Metal1 the supplies carry mA
VIA_STEP = 1.0       # Via1 pitch along a rail

# Metal2 track heights over a row (um above its Activ)
INVERTER_TRACKS = {"B": 0.45, "S": 1.25, "A": 2.05}    # sources between tm and td
PAIR_TRACKS = {"A": 0.35, "S": 1.0, "B": 1.65}        # cs between pm and pd
TAIL_TRACKS = {"D": 0.85, "S": 1.65}
SINK_DRAIN = 3.5
SINK_SLOT = 5.0      # least height of a sink row, the finger of the 20 um, four-finger sink

# Feedback network (um)
NETWORK_PITCH = 0.7  # strip rows: 0.2 um of poly between bodies, and the EXTBlock still merges (EXTB.b)
JUMPER_STEP = 0.6    # serpentine jumper columns beside the strip heads, main nearer than dummy
COLUMN_PITCH = 0.6   # Metal2 node columns between the group and the switches
SWITCH_GAP = 0.64    # NMOS to PMOS Activ in a switch slot, NW.d plus NW.c
SWITCH_FINGER = 2.0  # NMOS finger of every switch, so that each PMOS finger lines up above one
SWITCH_SPAN = 3.82   # main switch to dummy switch: the widest NMOS and a 1 um gap
SLOT_PITCH = 4.4     # switch slots, each the four devices of main and dummy at one leg end
MAIN_TRACKS = (0.3, 1.6)      # S and D over the main NMOS, on Metal3
DUMMY_TRACKS = (0.95, 2.25)   # on Metal4, 0.65 off the main ones so that their Metal3 landings clear
SLOT_TAP = 0.6       # ntap1 height in a slot; with its nBuLay margin it stays 1 um (NBL.a)
INVERTER_GAP = 1.4   # NMOS to PMOS of a trim inverter, room for the gate contact and the output
INVERTER_PITCH = 2.0
INVERTER_PAIR = 4.4  # one trim bit, with room for the next bit's input stack

# LAYERS
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sumrix_core")

ACTIV, GATPOLY, CONTACT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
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


def via(level, x, y, slim=False):
    """Via with its pads; slim keeps the lower pad to the 0.01 um side enclosure (V1.c), for a Via1 on a
    gate strap that runs 0.18 um from the strips' ends."""
    half, pad = VIA / 2, VIA_PAD / 2
    box(VIAS[level], x - half, y - half, x + half, y + half)
    low = half + VIA_SIDE if slim else pad
    metal(level, x - pad, y - low, x + pad, y + low)
    metal(level + 1, x - pad, y - pad, x + pad, y + pad)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)
    for level in range(low + 1, high):
        metal(level, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)


def poly_contact(x, y, along="x"):
    """A contact on poly with its poly pad, and Metal1 with its end caps along x or y, centred at (x, y)."""
    half = CONT / 2
    box(GATPOLY, x - half - CONT_POLY, y - half - CONT_POLY, x + half + CONT_POLY, y + half + CONT_POLY)
    box(CONTACT, x - half, y - half, x + half, y + half)
    cap_x, cap_y = (CONT_METAL, 0) if along == "x" else (0, CONT_METAL)
    metal(1, x - half - cap_x, y - half - cap_y, x + half + cap_x, y + half + cap_y)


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
    """Units of a MOS PCell side by side, sharing their outer source diffusion, between two dummy fingers.

    Each dummy finger is a one-finger PCell of the row's finger size that shares the row's end source
    diffusion. Its gate and its outer diffusion are tied to that source, so all its terminals are on
    one net and LVS drops it."""

    def __init__(self, kind, size, pattern, x0, y0, fingers=2, rows=1):
        for letter in set(pattern):
            assert pattern.count(letter) * fingers * rows == size["ng"], f"{pattern} does not make ng={size['ng']}"
        self.fingers = fingers
        finger_width = um(size["w"]) / size["ng"]
        cell = device(kind, w=f"{finger_width * fingers:g}u", l=size["l"], ng=self.fingers)
        dummy = device(kind, w=f"{finger_width:g}u", l=size["l"], ng=1)
        strips, gates = shapes(cell, (METAL[1], 0)), shapes(cell, GATPOLY)
        self.pitch = strips[-1].left - strips[0].left
        self.step = self.pitch / self.fingers
        self.finger = max(item.height() for item in shapes(cell, ACTIV))
        self.length = um(size["l"])
        self.strip0, self.gate0 = strips[0].center().x, gates[0].center().x
        self.pattern, self.y0 = pattern, y0
        self.left = x0
        self.x0 = x0 + self.step                  # first unit, after the left dummy finger
        place(dummy, x0, y0)
        for index in range(len(pattern)):
            place(cell, self.x0 + index * self.pitch, y0)
        end = self.x0 + len(pattern) * self.pitch
        place(dummy, end, y0)
        self.right = end + max(item.right for item in shapes(dummy, ACTIV))
        self.dummy_gates = [x0 + self.gate0, end + self.gate0]
        self.dummy_strips = [x0 + self.strip0, end + self.step + self.strip0]

    def strips(self, letter=None, drains=True):
        found = []
        for index, unit in enumerate(self.pattern):
            for finger in range(self.fingers + 1):
                if (finger % 2 == 1) == drains and (letter is None or unit == letter):
                    found.append(self.x0 + self.strip0 + (index * self.fingers + finger) * self.step)
        return sorted(set(found))

    def sources(self):
        """Source strips with the outer strips of the dummy fingers."""
        return sorted(self.strips(drains=False) + self.dummy_strips)

    def gates(self, letter=None):
        return [self.x0 + self.gate0 + (index * self.fingers + finger) * self.step
                for index, unit in enumerate(self.pattern) if letter is None or unit == letter
                for finger in range(self.fingers)]

    def edge(self, side):
        return self.y0 + self.finger if side == "top" else self.y0

    def bus(self, letter=None, side="top", reach=None, y=None):
        """Gates of one kind to a contact each on a Metal1 strap at height y (by default STRAP off the
        Activ on that side); returns y. Rows that share a strap pass the same y."""
        xs = self.gates(letter)
        edge = self.edge(side)
        if y is None:
            y = edge + STRAP if side == "top" else edge - STRAP
        for x in xs:
            box(GATPOLY, x - self.length / 2, min(edge, y), x + self.length / 2, max(edge, y))
            poly_contact(x, y)
        ends = [xs[0] - CONT / 2 - CONT_METAL, xs[-1] + CONT / 2 + CONT_METAL] + ([reach] if reach is not None else [])
        metal(1, min(ends), y - CONT / 2, max(ends), y + CONT / 2)
        return y

    def track(self, y, xs, reach=()):
        """Metal2 track at row height y over the strips at xs, with a Via1 on each. A track above a
        finger shorter than y is reached by Metal1 from each strip's end."""
        for x in xs:
            via(1, x, self.y0 + y)
            if y + VIA_PAD / 2 > self.finger:
                metal(1, x - CONT / 2, self.y0 + self.finger - CONT, x + CONT / 2, self.y0 + y)
        ends = list(xs) + list(reach)
        horizontal(2, self.y0 + y, min(ends), max(ends))
        return self.y0 + y

    def tie_to_rail(self, side, rail_edge):
        """Dummy gates past the strap on that side to a contact between strap and rail, Metal1 into the rail.

        For rows whose end sources are the rail, so the dummy fingers have every terminal on it."""
        sign = 1 if side == "top" else -1
        outer = self.edge(side) + sign * (STRAP + CONT / 2)
        y = (outer + rail_edge) / 2
        for x in self.dummy_gates:
            box(GATPOLY, x - self.length / 2, min(self.edge(side), y), x + self.length / 2, max(self.edge(side), y))
            poly_contact(x, y, along="y")
            vertical(1, x, y, rail_edge + 0.3 * sign, width=CONT)

    def tie_to_source(self, side, y):
        """Dummy gates to a contact at height y on a side that no strap reaches, Metal1 to their outer strip."""
        for x, strip in zip(self.dummy_gates, self.dummy_strips):
            box(GATPOLY, x - self.length / 2, min(self.edge(side), y), x + self.length / 2, max(self.edge(side), y))
            poly_contact(x, y)
            horizontal(1, y, x, strip, width=CONT)
            metal(1, strip - CONT / 2, min(self.edge(side), y - CONT / 2), strip + CONT / 2, max(self.edge(side), y + CONT / 2))


def tap(kind, x1, x2, y1, y2, metal_box=None):
    """ptap1 or ntap1 over the box, with Metal1 over all of it (or over metal_box, to join a neighbour)."""
    place(device(kind, w=f"{x2 - x1:g}u", l=f"{y2 - y1:g}u"), x1, y1)
    inset = 0.09
    metal(1, *(metal_box or (x1 + inset, y1 + inset, x2 - inset, y2 - inset)))


def bridge(x1, x2, y1, y2):
    """Activ, pSD and Metal1 with no contacts between two ptaps that meet end to end, whose
    contact arrays would otherwise come closer than Cnt.b."""
    box(ACTIV, x1, y1, x2, y2)
    box(PSD, x1 - 0.03, y1, x2 + 0.03, y2)
    metal(1, x1 + 0.09, y1 - 0.2, x2 - 0.09, y2 + 0.2)


def column(x, y1, y2):
    """Vertical ptap from the rail below to the rail above, bridged to both."""
    tap("ptap1", x, x + TAP, y1 + JOIN, y2 - JOIN)
    bridge(x, x + TAP, y1, y1 + JOIN)
    bridge(x, x + TAP, y2 - JOIN, y2)


def rail_metal2(x1, x2, y, via_from, via_to, avoid=(), width=RAIL):
    """Metal2 rail over a Metal1 rail, with a Via1 every VIA_STEP where both are, except near avoid."""
    metal(2, x1, y - width / 2, x2, y + width / 2)
    count = int((via_to - via_from - 0.4) / VIA_STEP)
    for index in range(count + 1):
        x = via_from + 0.2 + index * VIA_STEP
        if all(abs(x - other) > 0.6 for other in avoid):
            via(1, x, y)


def resistor(kind, size, x_left, y_centre):
    """A straight resistor laid along x; returns the centres of its left and right Metal1 heads."""
    cell = device(kind, w=size["w"], l=size["l"])
    width, length = um(size["w"]), um(size["l"])
    # R90 turns the PCell's body (0, 0)-(w, l) into (-l, 0)-(0, w)
    trans = place(cell, x_left + length, y_centre - width / 2, 1)
    heads = [trans * item for item in shapes(cell, (METAL[1], 0))]
    heads = sorted(heads, key=lambda item: item.center().x)
    return heads[0], heads[-1]


def centre_y(item):
    return item.center().y


# PLACEMENT
# BOTTOM BAND
# The cmim sets its height. The two sinks hang one above the other in a ptap ring at the left, each
# with its rppd on the right; the tail device hangs under the lower vss rail right of the cmim.
cap = device("cmim", w=DUMMY_CAP["w"], l=DUMMY_CAP["l"])
cap_plate = shapes(cap, (METAL[5], 0))[0]
cap_top = shapes(cap, (TOP_METAL, 0))[0]
Y_LOW = cap_plate.height() + 0.3
GUARD_RIGHT = X_GUARD + TAP

sink_finger = um(SINK["w"]) / SINK["ng"]
degeneration = device("rppd", w=DEGENERATION["w"], l=DEGENERATION["l"])
heads = shapes(degeneration, (METAL[1], 0))
head_low, head_high = heads[0].center(), heads[-1].center()


low_gain_sink, sink_switch = device("nmos", **LOW_GAIN_SINK), device("nmos", **SINK_SWITCH)


def hang_sink(rail_bottom, switched):
    """A sink row under a rail, its rppd on the right, its gate strap below; returns (row, strap y, rppd x).

    The row takes at least SINK_SLOT of height, so that its drain and source tracks keep their
    places over a narrower finger. Right of the rppd hang the low-gain sink and its source switch.
    A switched pair also returns the x of the switch's gate stack; the other switch's gate is tied
    to its sources."""
    row = Row("nmos", SINK, "A", X_SINK, rail_bottom - GAP - max(sink_finger, SINK_SLOT), fingers=SINK["ng"])
    degeneration_y = rail_bottom - 0.7 - head_high.y     # keeps the rppd pSD 0.31 from the rail (pSD.b)
    x = row.right + GAP
    place(degeneration, x, degeneration_y)
    x_low = x + degeneration.dbbox().right + GAP
    x += head_low.x
    source = row.track(degeneration_y + head_low.y - row.y0, row.sources(), [x])
    via(1, x, source)
    vertical(1, x, degeneration_y + head_high.y, rail_bottom + 0.3)
    row.tie_to_source("top", row.edge("top") + STRAP)

    # Low-gain sink: drain on the row's drain track, gates on its strap, sources to the switch
    top_y = rail_bottom - GAP
    sink_height = um(LOW_GAIN_SINK["w"]) / LOW_GAIN_SINK["ng"]
    switch_height = um(SINK_SWITCH["w"]) / SINK_SWITCH["ng"]
    place(low_gain_sink, x_low, top_y - sink_height)
    x_switch_row = x_low + max(item.right for item in shapes(low_gain_sink, ACTIV)) + GAP
    place(sink_switch, x_switch_row, top_y - switch_height)
    sink_strips = [x_low + item.center().x for item in shapes(low_gain_sink, (METAL[1], 0))]
    switch_strips = [x_switch_row + item.center().x for item in shapes(sink_switch, (METAL[1], 0))]
    strap = row.bus(side="bottom", reach=x_low + shapes(low_gain_sink, GATPOLY)[-1].right)
    length = um(LOW_GAIN_SINK["l"])
    for item in shapes(low_gain_sink, GATPOLY):
        gate = x_low + item.center().x
        box(GATPOLY, gate - length / 2, strap, gate + length / 2, top_y - sink_height)
        poly_contact(gate, strap)
    y_between = top_y - switch_height + 0.3
    for x_strip in sink_strips[0::2] + switch_strips[1::2]:
        via(1, x_strip, y_between)
    horizontal(2, y_between, sink_strips[0], switch_strips[3])
    via(1, sink_strips[1], row.y0 + SINK_DRAIN)
    for x_strip in switch_strips[0::2]:
        vertical(1, x_strip, top_y - 0.3, rail_bottom + 0.3, width=CONT)
    switch_strap = top_y - switch_height - STRAP
    gates = [x_switch_row + item.center().x for item in shapes(sink_switch, GATPOLY)]
    for gate in gates:
        box(GATPOLY, gate - um(SINK_SWITCH["l"]) / 2, switch_strap, gate + um(SINK_SWITCH["l"]) / 2, top_y - switch_height)
        poly_contact(gate, switch_strap)
    x_gate = switch_strips[-1] + GAP + VIA_PAD / 2
    if switched:
        metal(1, gates[0] - CONT / 2 - CONT_METAL, switch_strap - CONT / 2, x_gate, switch_strap + CONT / 2)
        stack(x_gate, switch_strap, 1, 5)
    else:
        metal(1, switch_strips[0] - CONT / 2, switch_strap - CONT / 2, switch_strips[-1] + CONT / 2, switch_strap + CONT / 2)
        for x_strip in (switch_strips[0], switch_strips[-1]):
            metal(1, x_strip - CONT / 2, switch_strap, x_strip + CONT / 2, top_y - switch_height + 0.2)
    return row, strap, x, sink_strips[1], (x_gate, switch_strap)


sink_main, ctlm_strap, degeneration_main, low_gain_in, lgb_stack = hang_sink(Y_LOW, True)
y_sink_rail = ctlm_strap - CONT / 2 - STRAP_CLEARANCE - TAP
sink_dummy, nbs_strap, degeneration_dummy, low_gain_ind, _ = hang_sink(y_sink_rail, False)
y_sink_floor = nbs_strap - CONT / 2 - STRAP_CLEARANCE - TAP
SINK_RING = lgb_stack[0] + LANDING / 2 + GAP          # right column of the sink ring
for y in (y_sink_rail, y_sink_floor):
    tap("ptap1", GUARD_RIGHT, SINK_RING, y, y + TAP, (X_GUARD + 0.09, y + 0.09, SINK_RING + 0.09, y + TAP - 0.09))
tap("ptap1", SINK_RING, SINK_RING + TAP, y_sink_floor, y_sink_rail + TAP)
column(SINK_RING, y_sink_rail + TAP, Y_LOW)

X_CAP = SINK_RING + TAP + 2.0 - cap_plate.left
place(cap, X_CAP, -cap_plate.bottom)
X_CTLT = X_CAP + cap_plate.right + 0.8
X_TAIL_SOURCE = X_CTLT + 0.7
X_TAIL = X_TAIL_SOURCE + 0.6
tail_finger = um(TAIL["w"]) / TAIL["ng"]
tail_high = Row("nmos", TAIL, "A" * 20, X_TAIL, Y_LOW - GAP - tail_finger, rows=2)
tail_low = Row("nmos", TAIL, "A" * 20, X_TAIL, tail_high.y0 - SHARED_GAP - tail_high.finger, rows=2)

# FEEDBACK NETWORK
# Main and dummy segments alternate row by row, one straight rsil each, between two strips tied to
# vss. Each string is a serpentine that starts on the right, where the switches are; XRA alone runs
# from in on the left. Leg 2 has an odd count, so its x end comes back from the left on Metal4, where
# the wire loads x rather than fb. Leg 0 runs up to fb and leg 1 away from it, so that every fb end
# lies in the middle of the group.
leg_nodes = [[f"l{k}_{i}" for i in range(LEG_COUNTS[k] + 1)] for k in range(3)]
STRINGS = [("leg0", LEG_SEGMENTS[0], leg_nodes[0]), ("rb", SPLIT_RESISTOR, ["x", "xb", "fb"]),
           ("leg2", LEG_SEGMENTS[2], leg_nodes[2][::-1]), ("ra", TAP_RESISTOR, ["in", "x"]),
           ("leg1", LEG_SEGMENTS[1], leg_nodes[1][::-1])]
COLUMN_NETS = ["x", "fb"] + [f"l{k}_{i}" for k in range(3) for i in (0, LEG_COUNTS[k])]
SIDES = ("main", "dummy")
NETWORK_END = X_NETWORK + max(um(size["l"]) for size in LEG_SEGMENTS)
y_row0 = Y_LOW + TAP + 1.0                    # lowest strip centre, clear of the rail's Activ and Metal1
row_count = 2 + 2 * sum(len(nodes) - 1 for _, _, nodes in STRINGS)
row_y = [y_row0 + index * NETWORK_PITCH for index in range(row_count)]
end_strips = [resistor("rsil", LEG_SEGMENTS[2], X_NETWORK, y) for y in (row_y[0], row_y[-1])]

heads = {side: defaultdict(list) for side in SIDES}    # net: [(x, y, direction)]
row = 1
for name, size, nodes in STRINGS:
    x_left = X_NETWORK if name == "ra" else NETWORK_END - um(size["l"])
    for index in range(len(nodes) - 1):
        near, far = nodes[index], nodes[index + 1]
        left_net, right_net = (near, far) if name == "ra" or index % 2 else (far, near)
        for side in SIDES:
            left, right = resistor("rsil", size, x_left, row_y[row])
            heads[side][left_net].append((left.center().x, row_y[row], -1))
            heads[side][right_net].append((right.center().x, row_y[row], 1))
            row += 1

# Serpentine jumpers, Metal1 from each head to a Metal2 column beside the heads
for side, step in zip(SIDES, (JUMPER_STEP, 2 * JUMPER_STEP)):
    for net, ends in heads[side].items():
        if net in COLUMN_NETS or net == "in":
            continue
        (x, y_first, direction), (_, y_second, other) = ends
        assert direction == other, f"{net} ends on both sides"
        x_jumper = x + direction * step
        for y in (y_first, y_second):
            horizontal(1, y, x, x_jumper, width=0.26)
            via(1, x_jumper, y)
        vertical(2, x_jumper, y_first, y_second)

# TRIM INVERTERS
# One row on the lower rail, right of the switches: for each bit the first inverter makes tkn from
# trimk and the second tk from tkn. A fourth pair makes lgn and lgb from lg.
trim_n, trim_p = device("nmos", **TRIM_N), device("pmos", **TRIM_P)
trim_source, trim_drain = [item.center().x for item in shapes(trim_n, (METAL[1], 0))]
trim_gate = shapes(trim_n, GATPOLY)[0].center().x
trim_length, trim_n_height, trim_p_height = um(TRIM_N["l"]), um(TRIM_N["w"]), um(TRIM_P["w"])
INPUT_OFFSET = -0.4                           # gate contact left of the Activ, in the NMOS to PMOS gap
y_trim_n = Y_LOW + TAP + GAP
y_trim_p = y_trim_n + trim_n_height + INVERTER_GAP
y_trim_gate = y_trim_n + trim_n_height + INVERTER_GAP / 2
y_trim_vddi = y_trim_p + trim_p_height + 0.5

# SWITCH SLOTS
# Each slot holds the switches of one leg end, main left of dummy, NMOS below and PMOS above with
# their strips joined. A slot sits by the strip head that it serves; the one for the start of leg 2
# sits 3 um above the return, so that its tracks clear the Metal4 there.
slots = []
for k in range(3):
    first, last = f"l{k}_0", f"l{k}_{LEG_COUNTS[k]}"
    slots.append({"leg": k, "source": "x", "drain": first,
                  "target": heads["main"][first][0][1] + (3.0 if k == 2 else 0.0)})
    slots.append({"leg": k, "source": last, "drain": "fb", "target": heads["main"][last][0][1]})
slots.sort(key=lambda slot: slot["target"])
floor = y_trim_vddi + 0.9
for slot in slots:
    slot["y"] = max(slot["target"] - 1.0, floor)     # bottom of the NMOS Activ
    floor = slot["y"] + SLOT_PITCH

# Channels above the group, then the upper vss rail
y_td_channel = row_y[-1] + TD_CHANNEL
y_tm_channel = y_td_channel + CHANNEL_PITCH
Y_UP = y_tm_channel + CHANNEL_RAIL
assert floor - SLOT_PITCH + 4.0 < y_tm_channel, "switch slots run into the tm channel"

# fb leaves on Metal5 to the right edge, over the gap above the slot nearest the middle of its ends
fb_middle = sum(y for _, y, _ in heads["main"]["fb"]) / len(heads["main"]["fb"])
y_fb_exit = min((slot["y"] + SLOT_PITCH - 0.5 for slot in slots), key=lambda y: abs(y - fb_middle))

# Node columns. The two returns of leg 2 take the leftmost, so that no track crosses their Metal4.
# x runs the whole height of the group, and its capacitance peaks the response at tt, so each x column
# has an empty column on either side. The two fb columns run side by side down to the low-gain
# switches, so one column is kept empty between them against coupling.
spans = defaultdict(list)                     # (side, net): heights that the column must reach
for side in SIDES:
    for net in COLUMN_NETS:
        spans[(side, net)] += [y for _, y, _ in heads[side][net]]
for slot in slots:
    for side, heights in zip(SIDES, (MAIN_TRACKS, DUMMY_TRACKS)):
        spans[(side, slot["source"])].append(slot["y"] + heights[0])
        spans[(side, slot["drain"])].append(slot["y"] + heights[1])
spans[("dummy", "fb")].append(y_td_channel)
spans[("main", "fb")].append(y_fb_exit)

# The low-gain switches sit in the gap under the lowest slot at fb, so that the fb columns reach down
# to them no further than needed
LEG_FINGER = um(LOW_GAIN["w"]) / LOW_GAIN["ng"]
LEG_TRACKS = {"main": (0.3, 1.6), "dummy": (4.5, 3.2)}    # S and D; the drains 1.6 um apart against coupling
y_low_gain = min(slot["y"] for slot in slots if slot["drain"] == "fb") - LEG_FINGER - 1.0
for side in SIDES:
    spans[(side, "fb")].append(y_low_gain + LEG_TRACKS[side][1])
fixed = [("main", "l2_0"), ("dummy", "l2_0"), None, ("main", "x"), None, ("dummy", "x"), None,
         ("dummy", "fb"), None, ("main", "fb")]
column_of = {key: index for index, key in enumerate(fixed) if key}
used = [[(min(spans[key]), max(spans[key]))] if key else [] for key in fixed]
for key in sorted(set(spans) - set(fixed), key=lambda key: min(spans[key])):
    low, high = min(spans[key]), max(spans[key])
    free = [index for index in range(len(fixed), len(used))
            if all(high + 1.0 < other_low or low - 1.0 > other_high for other_low, other_high in used[index])]
    index = free[0] if free else len(used)
    if not free:
        used.append([])
    used[index].append((low, high))
    column_of[key] = index
X_COLUMNS = NETWORK_END + 0.2 + 2 * JUMPER_STEP + 0.8
column_x = {key: X_COLUMNS + index * COLUMN_PITCH for key, index in column_of.items()}

for key, x_column in column_x.items():
    side, net = key
    for x, y, direction in heads[side][net]:
        if direction > 0:
            horizontal(1, y, x, x_column, width=0.26)
            via(1, x_column, y)
        else:
            stack(x, y, 1, 4)
            horizontal(4, y, x, x_column)
            stack(x_column, y, 2, 4)
    vertical(2, x_column, min(spans[key]), max(spans[key]))

# Slot columns, from the left: a ptap column for the switches' latch-up ties (LU.b), the ntaps, main
# and dummy switches, then the trim row with its gate columns. The ntap's nBuLay keeps 1 um from the
# NMOS (NBL.e).
X_SLOT_GUARD = X_COLUMNS + len(used) * COLUMN_PITCH - 0.05
X_SLOT = X_SLOT_GUARD + TAP + 2 * NWELL_TAP
x_switch = {"main": X_SLOT + TAP + NWELL_TAP + 1.05}
x_switch["dummy"] = x_switch["main"] + SWITCH_SPAN
X_TRIM = x_switch["dummy"] + SWITCH_SPAN - 1.0 + 0.6 - INPUT_OFFSET
GATE_BITS = [("t0n", "t0"), ("t1n", "t1"), ("t2n", "t2"), ("lgn", "lgb")]   # inverted, buffered
gate_columns = {}
for k, (inverted, buffered) in enumerate(GATE_BITS):
    x_first = X_TRIM + k * INVERTER_PAIR
    gate_columns[inverted] = (x_first + trim_drain + x_first + INVERTER_PITCH + INPUT_OFFSET) / 2
    gate_columns[buffered] = x_first + INVERTER_PITCH + trim_drain + 0.5
x_trim_tap = X_TRIM + (len(GATE_BITS) - 1) * INVERTER_PAIR + INVERTER_PITCH + 1.4
gate_spans = defaultdict(list)
vddi_taps = []

for slot in slots:
    k = slot["leg"]
    n_cell, p_cell = device("nmos", **SWITCH_N[k]), device("pmos", **SWITCH_P[k])
    finger_p = um(SWITCH_P[k]["w"]) / SWITCH_P[k]["ng"]
    y_n = slot["y"]
    y_p = y_n + SWITCH_FINGER + SWITCH_GAP
    strips = [item.center().x for item in shapes(n_cell, (METAL[1], 0))]
    gates = []
    for side, heights, level in zip(SIDES, (MAIN_TRACKS, DUMMY_TRACKS), (3, 4)):
        x0 = x_switch[side]
        place(n_cell, x0, y_n)
        place(p_cell, x0, y_p)
        xs = [x0 + x for x in strips]
        for x in xs:
            metal(1, x - CONT / 2, y_n + SWITCH_FINGER, x + CONT / 2, y_p)
        for net, group, height in ((slot["source"], xs[0::2], heights[0]), (slot["drain"], xs[1::2], heights[1])):
            y = y_n + height
            for x in group:
                stack(x, y, 1, level)
            horizontal(level, y, column_x[(side, net)], max(group))
            stack(column_x[(side, net)], y, 2, level)
        gates += [x0 + item.center().x for item in shapes(n_cell, GATPOLY)]
    length = um(SWITCH_N[k]["l"])
    y_n_strap = y_n - STRAP
    y_p_strap = y_p + finger_p + STRAP
    for x in gates:
        box(GATPOLY, x - length / 2, y_n_strap, x + length / 2, y_n)
        poly_contact(x, y_n_strap)
        box(GATPOLY, x - length / 2, y_p + finger_p, x + length / 2, y_p_strap)
        poly_contact(x, y_p_strap)
    for net, y in ((f"t{k}", y_n_strap), (f"t{k}n", y_p_strap)):
        metal(1, gates[0] - CONT / 2 - CONT_METAL, y - CONT / 2, gate_columns[net], y + CONT / 2)
        via(1, gate_columns[net], y)
        gate_spans[net].append(y)
    # ntap on the left of the PMOS, to the vddi riser on Metal4 over the switches
    y_tap = y_p + finger_p / 2
    tap("ntap1", X_SLOT, X_SLOT + TAP, y_tap - SLOT_TAP / 2, y_tap + SLOT_TAP / 2)
    p_right = x_switch["dummy"] + max(item.right for item in shapes(p_cell, ACTIV))
    box(NWELL, X_SLOT - NWELL_TAP, y_p - 0.31, p_right + 0.31, y_p + finger_p + 0.31)
    stack(X_SLOT + TAP / 2, y_tap, 1, 4)
    vddi_taps.append(y_tap)

# LOW-GAIN SLOT
# The low-gain switch of each TIA, an NMOS alone, main left of dummy as in the slots. The middle
# strip goes to the fb column. The outer strips rise at the left to Metal5, which runs over the
# network to the in or ind spine. Metal5 adds less to in than TopMetal1, whose least width is 1.64 um.
leg_cell = device("nmos", **LOW_GAIN)
leg_strips = [item.center().x for item in shapes(leg_cell, (METAL[1], 0))]
leg_gates = []
risers = {"main": (x_switch["main"] - 1.3, X_IN), "dummy": (x_switch["main"] - 0.65, X_IND)}
for side, level in zip(SIDES, (3, 4)):
    x0 = x_switch[side]
    place(leg_cell, x0, y_low_gain)
    xs = [x0 + x for x in leg_strips]
    x_riser, spine = risers[side]
    y_source, y_drain = (y_low_gain + height for height in LEG_TRACKS[side])
    for x in xs[0::2]:
        stack(x, y_source, 1, level)
    horizontal(level, y_source, x_riser, max(xs[0::2]))
    stack(x_riser, y_source, level, 5)
    stack(spine, y_source, 3, 5)
    horizontal(5, y_source, spine, x_riser)
    for x in xs[1::2]:
        stack(x, y_drain, 1, level)
    horizontal(level, y_drain, column_x[(side, "fb")], max(xs[1::2]))
    stack(column_x[(side, "fb")], y_drain, 2, level)
    leg_gates += [x0 + item.center().x for item in shapes(leg_cell, GATPOLY)]
leg_length = um(LOW_GAIN["l"])
y_leg_strap = y_low_gain - STRAP
for x in leg_gates:
    box(GATPOLY, x - leg_length / 2, y_leg_strap, x + leg_length / 2, y_low_gain)
    poly_contact(x, y_leg_strap)
metal(1, leg_gates[0] - CONT / 2 - CONT_METAL, y_leg_strap - CONT / 2, gate_columns["lgb"], y_leg_strap + CONT / 2)
via(1, gate_columns["lgb"], y_leg_strap)
gate_spans["lgb"].append(y_leg_strap)


def trim_inverter(x0):
    """NMOS on the rail, PMOS above, gates joined through the gap; returns the drain's x."""
    place(trim_n, x0, y_trim_n)
    place(trim_p, x0, y_trim_p)
    gate = x0 + trim_gate
    box(GATPOLY, gate - trim_length / 2, y_trim_n + trim_n_height, gate + trim_length / 2, y_trim_p)
    box(GATPOLY, x0 + INPUT_OFFSET, y_trim_gate - 0.1, gate, y_trim_gate + 0.1)
    poly_contact(x0 + INPUT_OFFSET, y_trim_gate)
    drain, source = x0 + trim_drain, x0 + trim_source
    metal(1, drain - CONT / 2, y_trim_n + trim_n_height, drain + CONT / 2, y_trim_p)
    metal(1, source - CONT / 2, Y_LOW + TAP / 2, source + CONT / 2, y_trim_n + trim_n_height / 2)
    metal(1, source - CONT / 2, y_trim_p + trim_p_height / 2, source + CONT / 2, y_trim_vddi)
    return drain


trim_inputs = []
for k, (inverted, buffered) in enumerate(GATE_BITS):
    x_first = X_TRIM + k * INVERTER_PAIR
    x_second = x_first + INVERTER_PITCH
    horizontal(1, y_trim_gate, trim_inverter(x_first), x_second + INPUT_OFFSET)
    horizontal(1, y_trim_gate, trim_inverter(x_second), gate_columns[buffered])
    for net in (inverted, buffered):
        if gate_spans[net]:
            via(1, gate_columns[net], y_trim_gate)
            vertical(2, gate_columns[net], y_trim_gate, max(gate_spans[net]))
    stack(x_first + INPUT_OFFSET, y_trim_gate, 1, 3)
    metal(1, x_first + INPUT_OFFSET - 0.16, y_trim_gate - 0.16, x_first + INPUT_OFFSET + 0.16, y_trim_gate + 0.16)  # M1.d
    trim_inputs.append(x_first + INPUT_OFFSET)
tap("ntap1", x_trim_tap, x_trim_tap + TAP, y_trim_p, y_trim_p + trim_p_height)
metal(1, x_trim_tap + 0.14, y_trim_p + trim_p_height / 2, x_trim_tap + TAP - 0.14, y_trim_vddi)
box(NWELL, X_TRIM - 0.31, y_trim_p - 0.31, x_trim_tap + TAP + NWELL_TAP, y_trim_p + trim_p_height + 0.31)

# TOP BAND
# Inverters in a ptap ring: the NMOS row between the two PMOS rows, each PMOS row in an n-well with a
# vddi ntap rail on its outer side. The rows share their inner straps, so the stack from the bottom
# is in, PMOS, ind, NMOS, in, PMOS, ind: each side has one strap by a vddi rail and one between
# rows, and turned upside down with main and dummy swapped the stack is the same.
CENTROID = "ABBA"                             # A main, B dummy
y_well = Y_UP + RAIL_TAP + WELL_GAP
y_ntap_low = y_well + NWELL_TAP
y_p1 = y_ntap_low + TAP + STRAP_CLEARANCE + CONT / 2 + STRAP
inverter_p1 = Row("pmos", INVERTER_P, CENTROID * 5, X_INVERTER, y_p1, rows=2)
y_n = inverter_p1.edge("top") + SHARED_GAP
inverter_n = Row("nmos", INVERTER_N, CENTROID * 5, X_INVERTER, y_n)
y_p2 = inverter_n.edge("top") + SHARED_GAP
inverter_p2 = Row("pmos", INVERTER_P, CENTROID * 5, X_INVERTER, y_p2, rows=2)
y_ntap_top = inverter_p2.edge("top") + STRAP + CONT / 2 + STRAP_CLEARANCE
y_well_top = y_ntap_top + RAIL_TAP + NWELL_TAP
y_ptap_top = y_well_top + WELL_GAP
Y_TOP = y_ptap_top + TAP

rows_right = max(row.right for row in (inverter_n, inverter_p1, inverter_p2))
x_well = (GUARD_RIGHT + WELL_GAP, rows_right + WELL_MARGIN)
RING = x_well[1] + WELL_GAP                    # right column of the inverter ring
X_VDDI = rows_right + 0.6                      # Metal3 riser from the PMOS sources to the vddi rails
box(NWELL, x_well[0], y_well, x_well[1], inverter_p1.edge("top") + SHARED_GAP / 2)
box(NWELL, x_well[0], inverter_p2.edge("bottom") - SHARED_GAP / 2, x_well[1], y_well_top)
tap("ntap1", x_well[0] + NWELL_TAP, x_well[1] - NWELL_TAP, y_ntap_low, y_ntap_low + TAP)
tap("ntap1", x_well[0] + NWELL_TAP, x_well[1] - NWELL_TAP, y_ntap_top, y_ntap_top + RAIL_TAP)
tap("ptap1", GUARD_RIGHT, RING + TAP, y_ptap_top, Y_TOP, (X_GUARD + 0.09, y_ptap_top + 0.09, RING + TAP - 0.09, Y_TOP - 0.09))
column(RING, Y_UP + RAIL_TAP, y_ptap_top)

X_TM = RING + TAP + 0.7                       # Metal3 spines of the inverter outputs
X_TD = X_TM + 1.6
X_PAIR = X_TD + 1.4

# The pair sits so that its tm strap lands on the NMOS row's tm track at X_TM
pair_finger = um(PAIR["w"]) / PAIR["ng"]
pair_y = y_n + INVERTER_TRACKS["A"] - pair_finger - STRAP
pair = Row("nmos", PAIR, CENTROID * 7, X_PAIR, pair_y)
X_LOAD = RING + TAP + 0.9                    # the RD strips pass under the tm and td spines
load_ends = {}
for index, name in enumerate(["load_dummy_low", "load_main_side", "load_dummy_side", "load_dummy_high"]):
    load_ends[name] = resistor("rsil", LOAD, X_LOAD, pair.y0 + LOAD_HEIGHT + index * RESISTOR_PITCH)
X_PM = load_ends["load_main_side"][1].right + 1.0
X_PD = X_PM + 1.0
X_VDDI_NETWORK = max(X_PD + 0.9, x_trim_tap + TAP + 0.8)   # Metal3 riser from the vddi rail
X_CS = max(X_VDDI_NETWORK, tail_high.right) + 1.0
X_VSS = X_CS + 1.0                            # Metal3 spine joining the vss rails at the right
X_EDGE = X_VSS + 1.2                          # centre of the last track; the outline ends half a
EDGE = X_EDGE + TRACK / 2                     # track beyond

# Supply rails and the left guard column
tap("ptap1", X_GUARD, GUARD_RIGHT, y_sink_floor, Y_TOP)
tap("ptap1", GUARD_RIGHT, X_EDGE - 0.3, Y_LOW, Y_LOW + TAP, (X_GUARD + 0.09, Y_LOW + 0.09, X_EDGE - 0.39, Y_LOW + TAP - 0.09))
# The upper rail's Metal1 takes the PCell's full height, so that no notch is left by the guard column
tap("ptap1", GUARD_RIGHT, X_EDGE - 0.3, Y_UP, Y_UP + RAIL_TAP, (X_GUARD + 0.09, Y_UP + 0.03, X_EDGE - 0.39, Y_UP + RAIL_TAP - 0.03))
rail_up = Y_UP + RAIL_TAP / 2
rail_low = Y_LOW + TAP / 2
rail_vddi = y_ntap_top + RAIL_TAP / 2
rail_vdd = y_ptap_top + TAP / 2
rail_metal2(0.0, EDGE, rail_up, GUARD_RIGHT, X_EDGE - 0.3, avoid=(X_VSS,))
rail_metal2(0.0, EDGE, rail_vddi, x_well[0] + NWELL_TAP, x_well[1] - NWELL_TAP, avoid=(X_VDDI,))
# vdd runs on Metal2 over the top ptap of the ring, and on Metal1 and Metal2 right of it
x_vdd = RING + TAP + 0.4
rail_metal2(0.0, EDGE, rail_vdd, x_vdd, EDGE)
metal(1, x_vdd, y_ptap_top + 0.09, EDGE, Y_TOP - 0.09)


# ROUTING
# Inverter gates. The two inner straps are shared by neighbouring rows; ind's reaches its spine on
# Metal2, so that the NMOS dummy fingers can meet their sources under it. landings lists each strap
# that ends on a spine in a via stack, with that spine.
y_shared_ind = inverter_n.edge("bottom") - STRAP_LOW
y_shared_in = inverter_n.edge("top") + STRAP_LOW
inverter_p1.bus("B", "top", y=y_shared_ind)
inverter_n.bus("B", "bottom", y=y_shared_ind)
inverter_n.bus("A", "top", X_IN, y_shared_in)
inverter_p2.bus("A", "bottom", y=y_shared_in)
landings = [(inverter_p1.bus("A", "bottom", X_IN), X_IN), (y_shared_in, X_IN), (inverter_p2.bus("B", "top", X_IND), X_IND)]
for y, x in landings:
    stack(x, y, 1, 3)
ind_start = inverter_n.gates("B")[0]
via(1, ind_start, y_shared_ind, slim=True)
horizontal(2, y_shared_ind, ind_start, X_IND)
via(2, X_IND, y_shared_ind)
spine_top = {x: max(y for y, spine in landings + [(y_shared_ind, X_IND)] if spine == x) for x in (X_IN, X_IND)}

# Dummy fingers: PMOS gates to the vddi rail beside them, NMOS gates to their own vss diffusion
inverter_p1.tie_to_rail("bottom", y_ntap_low + TAP)
inverter_p2.tie_to_rail("top", y_ntap_top)
inverter_n.tie_to_source("bottom", y_shared_ind)

# Inverter drains and sources: NMOS sources to both ring columns, PMOS sources up a Metal3 riser to
# both vddi rails
tm_taps, td_taps = [], []
for row in (inverter_n, inverter_p1, inverter_p2):
    td_taps.append(row.track(INVERTER_TRACKS["B"], row.strips("B"), [X_TD]))
    tm_taps.append(row.track(INVERTER_TRACKS["A"], row.strips("A"), [X_TM]))
for y in tm_taps:
    via(2, X_TM, y)
for y in td_taps:
    via(2, X_TD, y)
n_sources = inverter_n.track(INVERTER_TRACKS["S"], inverter_n.sources(), [X_GUARD + TAP / 2, RING + TAP / 2])
via(1, X_GUARD + TAP / 2, n_sources)
via(1, RING + TAP / 2, n_sources)
for row in (inverter_p1, inverter_p2):
    via(2, X_VDDI, row.track(INVERTER_TRACKS["S"], row.sources(), [X_VDDI]))
rail_vddi_low = y_ntap_low + TAP / 2
stack(X_VDDI, rail_vddi_low, 1, 3)
stack(X_VDDI, rail_vddi, 1, 3)
vertical(3, X_VDDI, rail_vddi_low, rail_vddi)

# Pair: gates tm on the top strap and td on the bottom one, drains pm and pd, sources cs. The td
# strap reaches its spine on Metal2, so that the dummy fingers' gates can meet their sources below.
tm_strap = pair.bus("A", "top", X_TM)
td_strap = pair.bus("B", "bottom", y=pair.edge("bottom") - STRAP_LOW)
stack(X_TM, tm_strap, 1, 3)
td_start = pair.gates("B")[0]
via(1, td_start, td_strap, slim=True)
horizontal(2, td_strap, td_start, X_TD)
via(2, X_TD, td_strap)
pair.tie_to_source("bottom", td_strap)
cs_track = pair.track(PAIR_TRACKS["S"], pair.sources(), [X_CS])
pm_track = pair.track(PAIR_TRACKS["A"], pair.strips("A"), [X_EDGE])
pd_track = pair.track(PAIR_TRACKS["B"], pair.strips("B"), [X_EDGE])
via(2, X_CS, cs_track)
via(2, X_PM, pm_track)
via(2, X_PD, pd_track)

# Loads: vdd on the left ends, pm and pd on the right ends; the dummy strips beside them on vdd
left_main, right_main = load_ends["load_main_side"]
left_dummy, right_dummy = load_ends["load_dummy_side"]
low_left, low_right = load_ends["load_dummy_low"]
high_left, high_right = load_ends["load_dummy_high"]
vertical(1, low_left.center().x, low_left.bottom + 0.15, rail_vdd)
horizontal(1, centre_y(right_main), right_main.center().x, X_PM)
horizontal(1, centre_y(right_dummy), right_dummy.center().x, X_PD)
stack(X_PM, centre_y(right_main), 1, 3)
stack(X_PD, centre_y(right_dummy), 1, 3)
vertical(3, X_PM, pm_track, centre_y(right_main))
vertical(3, X_PD, pd_track, centre_y(right_dummy))
via(1, low_right.center().x, centre_y(low_right))
via(1, high_right.center().x, centre_y(high_right))
vertical(2, low_right.center().x, centre_y(low_right), centre_y(high_right))
vertical(1, high_right.center().x, centre_y(high_right), rail_vdd)

# tm, fb and td in the channels above the network
vertical(3, X_TM, y_tm_channel, max(tm_taps))
vertical(3, X_TD, y_td_channel, max(td_taps))
via(2, X_TM, y_tm_channel)
via(2, X_TD, y_td_channel)
horizontal(2, y_tm_channel, X_TM, X_EDGE)
horizontal(2, y_td_channel, X_TD, column_x[("dummy", "fb")])
stack(column_x[("main", "fb")], y_fb_exit, 2, 5)
horizontal(5, y_fb_exit, column_x[("main", "fb")], X_EDGE)

# Network ends: in and ind to their spines, the end strips to the rails beside them
y_in = heads["main"]["in"][0][1]
for side, spine in zip(SIDES, (X_IN, X_IND)):
    (x, y, _), = heads[side]["in"]
    horizontal(1, y, spine, x)
    stack(spine, y, 1, 3)
for strip, rail in zip(end_strips, (rail_low, rail_up)):
    for end in strip:
        vertical(1, end.center().x, centre_y(end), rail)

column(X_SLOT_GUARD, Y_LOW + TAP, Y_UP)

# vddi riser to the slots' ntaps on Metal4 and the trim row on Metal1
stack(X_VDDI_NETWORK, rail_vddi, 2, 3)
vertical(3, X_VDDI_NETWORK, y_trim_vddi, rail_vddi)
for y in vddi_taps:
    horizontal(4, y, X_SLOT + TAP / 2, X_VDDI_NETWORK)
    stack(X_VDDI_NETWORK, y, 3, 4)
horizontal(1, y_trim_vddi, X_TRIM, X_VDDI_NETWORK)
stack(X_VDDI_NETWORK, y_trim_vddi, 1, 3)

# lgb from the bottom of its gate column on Metal5 to the low-gain sink's switch
stack(gate_columns["lgb"], y_trim_gate, 2, 5)
horizontal(5, y_trim_gate, lgb_stack[0], gate_columns["lgb"])
vertical(5, lgb_stack[0], lgb_stack[1], y_trim_gate)

# Trim inputs down to the bottom edge
for x in trim_inputs:
    vertical(3, x, 0.15, y_trim_gate)

# Sinks: drains on in and ind; ind goes on to the cmim top plate
in_sink = sink_main.track(SINK_DRAIN, sink_main.strips(), [X_IN, low_gain_in])
ind_sink = sink_dummy.track(SINK_DRAIN, sink_dummy.strips(), [X_IND])
via(2, X_IN, in_sink)
vertical(3, X_IN, in_sink, spine_top[X_IN])
via(2, X_IND, ind_sink)
vertical(3, X_IND, ind_sink, spine_top[X_IND])
ind_via = X_CAP + cap_plate.left - 1.2        # clear of the bottom plate's Metal5
horizontal(2, ind_sink, sink_dummy.strips()[-1], ind_via)
place(device("via_stack", b_layer="Metal2", t_layer="TopMetal1"), ind_via, ind_sink)
box((TOP_METAL, 0), ind_via - TOP_METAL_PAD / 2, ind_sink - TOP_METAL_PAD / 2, X_CAP + cap_top.left + 0.5, ind_sink + TOP_METAL_PAD / 2)

# cmim bottom plate to the lower rail
plate_x = X_CAP + cap_plate.center().x
place(device("via_stack", b_layer="Metal1", t_layer="Metal5"), plate_x, rail_low)
metal(5, plate_x - 0.5, cap_plate.height() - 0.1, plate_x + 0.5, rail_low + 0.35)

# Sink gates: ctlm out at the left edge on Metal2, nbs down to the bottom edge on Metal3
ctlm_x = sink_main.gates()[0]
via(1, ctlm_x, ctlm_strap)
horizontal(2, ctlm_strap, 0.15, ctlm_x)
nbs_x = sink_dummy.gates()[-1]
stack(nbs_x, nbs_strap, 1, 3)
vertical(3, nbs_x, 0.15, nbs_strap)

# Tail: gates ctlt on the shared strap, drains cs, sources to the lower rail
ctlt_strap = tail_low.bus(side="top", reach=X_CTLT)
tail_high.bus(side="bottom", y=ctlt_strap)
tail_high.tie_to_source("top", tail_high.edge("top") + STRAP)
tail_low.tie_to_source("bottom", tail_low.edge("bottom") - STRAP)
cs_taps = [row.track(TAIL_TRACKS["D"], row.strips(), [X_CS]) for row in (tail_low, tail_high)]
sources = [row.track(TAIL_TRACKS["S"], row.sources(), [X_TAIL_SOURCE]) for row in (tail_low, tail_high)]
vertical(2, X_TAIL_SOURCE, min(sources), rail_low)
via(1, X_TAIL_SOURCE, rail_low)
for y in cs_taps:
    via(2, X_CS, y)
vertical(3, X_CS, min(cs_taps), cs_track)
stack(X_CTLT, ctlt_strap, 1, 3)
vertical(3, X_CTLT, 0.15, ctlt_strap)

# vss spine joining the two rails at the right
stack(X_VSS, rail_low, 1, 3)
stack(X_VSS, rail_up, 1, 3)
vertical(3, X_VSS, rail_low, rail_up)

# PINS
pin("in", 3, 0.0, y_in - 0.15, X_IN, y_in + 0.15)
pin("ctlm", 2, 0.0, ctlm_strap - 0.15, 0.3, ctlm_strap + 0.15)
pin("nbs", 3, nbs_x - 0.15, 0.0, nbs_x + 0.15, 0.3)
pin("ctlt", 3, X_CTLT - 0.15, 0.0, X_CTLT + 0.15, 0.3)
pin("pm", 2, X_EDGE - 0.3, pm_track - 0.15, X_EDGE + 0.15, pm_track + 0.15)
pin("pd", 2, X_EDGE - 0.3, pd_track - 0.15, X_EDGE + 0.15, pd_track + 0.15)
pin("tm", 2, X_EDGE - 0.3, y_tm_channel - 0.15, X_EDGE + 0.15, y_tm_channel + 0.15)
pin("fb", 5, X_EDGE - 0.3, y_fb_exit - 0.15, X_EDGE + 0.15, y_fb_exit + 0.15)
for name, x in zip(["trim0", "trim1", "trim2", "lg"], trim_inputs):
    pin(name, 3, x - 0.15, 0.0, x + 0.15, 0.3)
for name, y in (("vdd", rail_vdd), ("vddi", rail_vddi), ("vss", rail_up)):
    pin(name, 2, 0.0, y - RAIL / 2, 0.6, y + RAIL / 2)
    pin(name, 2, EDGE - 0.6, y - RAIL / 2, EDGE, y + RAIL / 2)

# OUTPUT
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/sumrix_core.gds")

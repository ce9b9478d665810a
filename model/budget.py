import argparse
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from model import devices, offset_budget, trim_cost
from model.measure import bandwidth_3db, peaking_db, worst_corner

# The second-order TIA and its Butterworth sizing follow "Predictive design space exploration of
# maximum bandwidth CMOS photoreceiver preamplifiers", Sections 2 and 3 (Figure 4). The converted
# text of its a1 term and of Cy is garbled; both are rederived here from the circuit.

# INPUT AND LOAD
C_DIODE = 500e-15
C_PAD = 50e-15
C_WIRE = 15e-15
C_LOAD = 100e-15
C_RF_PARALLEL = 1e-15          # estimated coupling across the Rf meander
RF_WIDTH = 0.5e-6

# TARGETS
Q_FLAT = 1 / math.sqrt(2)
F_TARGET = 1.0e9
ZT_TARGET_DBOHM = 61.0         # differential, at ff_cold
LENGTHS = (0.13e-6, 0.18e-6, 0.25e-6, 0.35e-6, 0.5e-6)
WN_RANGE = (0.5e-6, 500e-6)

# POST-AMPLIFIER AND SINKS
PAIR_LENGTH = 0.25e-6
PAIR_RD = 1000.0               # at typical rsil
DROP_FRACTION = 0.17           # drop held by the loop, 1 - 0.83
CS_HEADROOM = 0.05             # Mt fully on at ss_cold
FOLLOWER_GAIN = 0.8
FOLLOWER_CURRENT = 330e-6
FOLLOWER_GM_ID = 8.0
PAIR_POLE = 3e9
FOLLOWER_POLE = 5e9
SINK_STANDING = 30e-6
PHOTO_AVERAGE = 10e-6
SINK_DEGENERATION = 0.2        # volts across the sink resistor
SINK_GM_ID = 10.0
GAMMA = 0.8
NOISE_BAND = (1e6, 1e9)
BOLTZMANN = 1.380649e-23


# SECOND-ORDER TIA
def tia_coefficients(av, ro, rf, cx, cy, cm):
    """Zt(s) = (zg0 + a1 s) / (1 + b1 s + b2 s^2) of the shunt-feedback amplifier (gain -av)."""
    u = 1 + av
    zg0 = (ro - rf * av) / u
    a1 = cm * ro * rf / u
    b1 = (cx * (ro + rf) + cy * ro + cm * rf * u) / u
    b2 = ro * rf * (cx * cy + cm * (cx + cy)) / u
    return zg0, a1, b1, b2


def tia_parameters(av, ro, rf, cx, cy, cm):
    zg0, _, b1, b2 = tia_coefficients(av, ro, rf, cx, cy, cm)
    return zg0, 1 / math.sqrt(b2), math.sqrt(b2) / b1


def transimpedance(f, av, ro, rf, cx, cy, cm):
    zg0, a1, b1, b2 = tia_coefficients(av, ro, rf, cx, cy, cm)
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return (zg0 + a1 * s) / (1 + b1 * s + b2 * s ** 2)


def q_max(av, cx, cy):
    return 0.5 * math.sqrt((1 + av) * cy / (cx + cy))


def butterworth_gain(mf, mx, mm, q):
    a = mf * (mx + mm + mx * mm)
    b = 1 + mx * (1 + mf)
    c = mm * mf
    if c == 0:
        return q ** 2 * b ** 2 / a - 1
    discriminant = a ** 2 - 4 * a * b * c * q ** 2
    if discriminant < 0:
        return math.nan
    # the lower root is the one that tends to the Cm = 0 answer
    return (a - 2 * b * c * q ** 2 - math.sqrt(discriminant)) / (2 * c ** 2 * q ** 2) - 1


def butterworth_point(mf, w0, q, cx, cy, cm):
    mx, mm = cx / cy, cm / cy
    av = butterworth_gain(mf, mx, mm, q)
    if not av > 0:
        return None
    a = mf * (mx + mm + mx * mm)
    ro = math.sqrt((1 + av) / a) / (w0 * cy)
    rf = mf * ro
    return {"av": av, "ro": ro, "rf": rf, "mf": mf, "zg0": (ro - rf * av) / (1 + av)}


def butterworth_size(zg0, w0, q, cx, cy, cm, tolerance=1e-9):
    """Av, Ro and Rf for a target |Zg0|, w0 and Q, by bisection on Mf = Rf/Ro."""
    target = abs(zg0)

    def error(mf):
        point = butterworth_point(mf, w0, q, cx, cy, cm)
        return None if point is None else abs(point["zg0"]) - target

    # with Cm the gain has a real root only up to mf_limit
    mx, mm = cx / cy, cm / cy
    mf_limit = 1e4
    if mm > 0:
        mf_limit = min(mf_limit, ((mx + mm + mx * mm) / (4 * q ** 2 * mm) - 1 - mx) / mx * (1 - 1e-12))
    if mf_limit <= 1e-4:
        raise ValueError(f"no Butterworth solution: Cm/Cy = {mm:.3g} leaves no real gain")

    # scan for the first bracket, then bisect
    grid = np.geomspace(1e-4, mf_limit, 801)
    errors = [error(mf) for mf in grid]
    low = None
    for k in range(len(grid) - 1):
        if errors[k] is not None and errors[k + 1] is not None and errors[k] < 0 <= errors[k + 1]:
            low, high = grid[k], grid[k + 1]
            break
    if low is None:
        reached = [abs(e + target) for e in errors if e is not None]
        span = f"{min(reached):.4g} to {max(reached):.4g} ohm" if reached else "nothing"
        raise ValueError(f"no Butterworth solution for |Zg0| = {target:.4g} ohm at "
                         f"f0 = {w0 / 2 / math.pi:.4g} Hz (reachable {span})")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if error(middle) < 0:
            low = middle
        else:
            high = middle
        if high / low - 1 < tolerance:
            break
    return butterworth_point(math.sqrt(low * high), w0, q, cx, cy, cm)


def response_figures(f, h):
    return bandwidth_3db(f, h), peaking_db(f, h)


FREQUENCIES = np.logspace(6, 11, 1001)


# RSIL
class Rsil:
    def __init__(self, corner, folder):
        short = devices.rsil(corner, RF_WIDTH, 20e-6, folder=folder)
        long = devices.rsil(corner, RF_WIDTH, 100e-6, folder=folder)
        self.slope = (long["r"] - short["r"]) / 80e-6
        self.offset = short["r"] - self.slope * 20e-6
        self.cap_per_length = long["c_end"] / 100e-6
        self.sheet = self.slope * (RF_WIDTH + 0.01e-6)

    def length(self, resistance):
        return (resistance - self.offset) / self.slope

    def resistance(self, length):
        return self.offset + self.slope * length

    def end_cap(self, resistance):
        return self.cap_per_length * self.length(resistance)


# TIA DESIGN
@dataclass
class Tia:
    corner: str
    l: float
    wn: float
    wp: float
    rf: float
    rf_length: float
    av: float
    ro: float
    gm: float
    ci: float
    co: float
    cm: float
    cx: float
    cy: float
    cm_total: float
    zg0: float
    f0: float
    q: float
    f3db: float
    peaking: float
    power: float
    vm: float
    cy_add: float = 0.0
    cm_add: float = 0.0
    inverter: dict = field(default_factory=dict, repr=False)
    c_input: float = C_DIODE + C_PAD + C_WIRE


def tia_point(corner, inverter, rf, rf_length, cx, cy, cm, c_input, cy_add=0.0, cm_add=0.0):
    zg0, w0, q = tia_parameters(inverter["av"], inverter["ro"], rf, cx, cy, cm)
    h = transimpedance(FREQUENCIES, inverter["av"], inverter["ro"], rf, cx, cy, cm)
    f3db, peaking = response_figures(FREQUENCIES, h)
    return Tia(corner=corner, l=inverter["l"], wn=inverter["wn"], wp=inverter["wp"], rf=rf,
               rf_length=rf_length, av=inverter["av"], ro=inverter["ro"], gm=inverter["gm"],
               ci=inverter["ci"], co=inverter["co"], cm=inverter["cm"], cx=cx, cy=cy, cm_total=cm,
               zg0=zg0, f0=w0 / 2 / math.pi, q=q, f3db=f3db, peaking=peaking,
               power=inverter["power"], vm=inverter["vm"], cy_add=cy_add, cm_add=cm_add,
               inverter=inverter, c_input=c_input)


def evaluate(corner, inverter, rf, rsil, cy_add=0.0, cm_add=0.0, c_input=None):
    c_input = C_DIODE + C_PAD + C_WIRE if c_input is None else c_input
    c_end = rsil.end_cap(rf)
    cx = c_input + inverter["ci"] + c_end
    cy = C_LOAD + inverter["co"] + c_end + cy_add
    cm = inverter["cm"] + C_RF_PARALLEL + cm_add
    return tia_point(corner, inverter, rf, rsil.length(rf), cx, cy, cm, c_input, cy_add, cm_add)


def scaled(unit, wn):
    factor = wn / unit["wn"]
    result = dict(unit)
    for key in ("id", "power", "gm", "gds", "cgg", "cdd", "cgd", "ci", "co", "cm", "sid", "sfl"):
        result[key] = unit[key] * factor
    result["ro"] = 1 / result["gds"]
    result["wn"], result["wp"] = wn, unit["wp"] * factor
    return result


def feedback_resistor(inverter, zg0):
    return (abs(zg0) * (1 + inverter["av"]) + inverter["ro"]) / inverter["av"]


def flat_width(corner, unit, zg0, rsil, cy_add=0.0, cm_add=0.0, c_input=None):
    """Widest NMOS width with Q at or above 1/sqrt(2), or the width of highest Q if Q never gets there."""
    c_input = C_DIODE + C_PAD + C_WIRE if c_input is None else c_input

    def q_at(wn):
        inverter = scaled(unit, wn)
        rf = feedback_resistor(inverter, zg0)
        c_end = rsil.end_cap(rf)
        cx = c_input + inverter["ci"] + c_end
        cy = C_LOAD + inverter["co"] + c_end + cy_add
        cm = inverter["cm"] + C_RF_PARALLEL + cm_add
        return tia_parameters(inverter["av"], inverter["ro"], rf, cx, cy, cm)[2]

    widths = np.logspace(math.log10(WN_RANGE[0]), math.log10(WN_RANGE[1]), 241)
    qs = np.array([q_at(wn) for wn in widths])
    flat = np.nonzero(qs >= Q_FLAT)[0]
    if len(flat) and flat[-1] < len(widths) - 1:
        low, high = widths[flat[-1]], widths[flat[-1] + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if q_at(middle) >= Q_FLAT:
                low = middle
            else:
                high = middle
        return low, True
    if len(flat):
        return widths[-1], True
    k = int(np.argmax(qs))
    low, high = widths[max(k - 1, 0)], widths[min(k + 1, len(widths) - 1)]
    for _ in range(60):
        third = (high / low) ** (1 / 3)
        if q_at(low * third) < q_at(low * third ** 2):
            low = low * third
        else:
            high = low * third ** 2
    return math.sqrt(low * high), False


def realise(corner, length, ratio, zg0, rsil, folder, cy_add=0.0, cm_add=0.0, simulate=True):
    """Flat TIA at one length: Av is the inverter's own, W sets Ro, Rf sets Zg0.

    The inverter is scaled from a unit cell, then simulated at the new width and the
    capacitances are put back until the width settles."""
    unit = devices.inverter(corner, 10e-6, 10e-6 * ratio, length, folder=folder)
    iterations = 0
    previous = unit["wn"]
    for iterations in range(1, 9):
        wn, flat = flat_width(corner, unit, zg0, rsil, cy_add, cm_add)
        if not simulate:
            inverter = scaled(unit, wn)
            break
        inverter = devices.inverter(corner, wn, wn * ratio, length, folder=folder)
        # finger rounding moves the width by about half a percent from pass to pass
        if abs(wn / previous - 1) < 0.01:
            break
        unit, previous = inverter, wn
    rf = feedback_resistor(inverter, zg0)
    tia = evaluate(corner, inverter, rf, rsil, cy_add, cm_add)
    return tia, flat, iterations


def first_cut(corner, ratio, zg0, w0, rsil, folder, length=LENGTHS[0]):
    """Butterworth mapping, first-cut inverter, caps put back until the width settles.

    The first cut takes gm = Av/Ro from a simulated unit inverter in place of the square-law
    split of Figure 4(b), since the slow corner runs the inverter near weak inversion."""
    unit = devices.inverter(corner, 10e-6, 10e-6 * ratio, length, folder=folder)
    cx, cy, cm = C_DIODE + C_PAD + C_WIRE, C_LOAD, C_RF_PARALLEL
    wn = None
    history = []
    for iterations in range(1, 13):
        point = butterworth_size(zg0, w0, Q_FLAT, cx, cy, cm)
        new_wn = point["av"] / point["ro"] / (unit["gm"] / unit["wn"])
        if not WN_RANGE[0] <= new_wn <= 4 * WN_RANGE[1]:
            raise ValueError(f"first-cut width {new_wn * 1e6:.3g} um is out of range")
        inverter = devices.inverter(corner, new_wn, new_wn * ratio, length, folder=folder)
        c_end = rsil.end_cap(point["rf"])
        cx = C_DIODE + C_PAD + C_WIRE + inverter["ci"] + c_end
        cy = C_LOAD + inverter["co"] + c_end
        cm = inverter["cm"] + C_RF_PARALLEL
        history.append(new_wn)
        if wn is not None and abs(new_wn / wn - 1) < 0.01:
            break
        wn = new_wn
        unit = inverter
    point = butterworth_size(zg0, w0, Q_FLAT, cx, cy, cm)
    return {**point, "wn": inverter["wn"], "wp": inverter["wp"], "l": length, "cx": cx, "cy": cy, "cm": cm,
            "inverter": inverter, "iterations": iterations, "history": history}


# POST-AMPLIFIER
class Pair:
    """CS pair sized at ss_cold with Mt fully on; elsewhere Mt holds the drop."""

    def __init__(self, vm_slow, folder, length=PAIR_LENGTH):
        self.length = length
        self.folder = folder
        self.sheet_typical = Rsil("tt", folder).sheet
        slow = self.sweep("ss_cold")
        rd = self.rd("ss_cold")
        current = DROP_FRACTION * devices.CORNERS["ss_cold"]["vdd"] / rd
        density = np.interp(vm_slow - CS_HEADROOM, slow["vgs"], slow["id"]) / slow["w"]
        self.width = current / density

    def sweep(self, corner):
        vdd = devices.CORNERS[corner]["vdd"]
        result = dict(devices.gate_sweep(corner, "n", 10e-6, self.length, 0.6 * vdd, folder=self.folder))
        result["w"] = 10e-6
        return result

    def rd(self, corner):
        return PAIR_RD * Rsil(corner, self.folder).sheet / self.sheet_typical

    def at(self, corner, vm):
        sweep = self.sweep(corner)
        vdd = devices.CORNERS[corner]["vdd"]
        rd = self.rd(corner)
        scale = self.width / sweep["w"]
        available = np.interp(vm - CS_HEADROOM, sweep["vgs"], sweep["id"]) * scale
        current = min(DROP_FRACTION * vdd / rd, available)
        unit_current = current / scale
        gm = np.interp(unit_current, sweep["id"], sweep["gm"]) * scale
        sid = np.interp(unit_current, sweep["id"], sweep["sid"]) * scale
        sfl = np.interp(unit_current, sweep["id"], sweep["sfl"]) * scale
        return {"rd": rd, "id": current, "drop": current * rd, "gm": gm, "gain": gm * rd,
                "gm_id": gm / current, "sid": sid, "sfl": sfl, "held": current < available}


# NOISE
def sink_density(current, kt):
    gm = SINK_GM_ID * current
    rs = SINK_DEGENERATION / current
    return 4 * kt * (GAMMA * gm + gm ** 2 * rs) / (1 + gm * rs) ** 2


def tia_matrix(f, inverter, rf, cx, cy, cm):
    s = 2j * math.pi * f
    gf = 1 / rf
    y = np.empty((len(f), 2, 2), dtype=complex)
    y[:, 0, 0] = s * (cx + cm) + gf
    y[:, 0, 1] = -(s * cm + gf)
    y[:, 1, 0] = inverter["gm"] - s * cm - gf
    y[:, 1, 1] = s * (cy + cm) + gf + inverter["gds"]
    return np.linalg.inv(y)


def tia_output_noise(f, tia, kt, sink_current, c_input):
    z = tia_matrix(f, tia.inverter, tia.rf, c_input + tia.cx - tia.c_input, tia.cy, tia.cm_total)
    zyx, zyy = z[:, 1, 0], z[:, 1, 1]
    return {
        "rf": 4 * kt / tia.rf * np.abs(zyx - zyy) ** 2,
        "inverter": (tia.inverter["sid"] + tia.inverter["sfl"] / f) * np.abs(zyy) ** 2,
        "sink": sink_density(sink_current, kt) * np.abs(zyx) ** 2,
    }


def noise_budget(tia, pair_point, corner, follower_gm=None, dummy_input=None):
    kt = BOLTZMANN * (devices.CORNERS[corner]["temp"] + 273.15)
    f = np.logspace(math.log10(NOISE_BAND[0]), math.log10(NOISE_BAND[1]), 1201)
    zt = np.abs(tia_matrix(f, tia.inverter, tia.rf, tia.cx, tia.cy, tia.cm_total)[:, 1, 0]) ** 2
    main = tia_output_noise(f, tia, kt, SINK_STANDING + PHOTO_AVERAGE, tia.c_input)
    dummy = tia_output_noise(f, tia, kt, SINK_STANDING, C_DIODE + C_WIRE if dummy_input is None else dummy_input)

    # pair and followers referred to the TIA output, both halves
    pair = 2 * (pair_point["sid"] + pair_point["sfl"] / f + 4 * kt / pair_point["rd"]) / pair_point["gm"] ** 2
    gm_follower = FOLLOWER_GM_ID * FOLLOWER_CURRENT if follower_gm is None else follower_gm
    follower = 2 * 4 * kt * GAMMA * 2 / gm_follower / pair_point["gain"] ** 2

    densities = {
        "Rf, both TIAs": main["rf"] + dummy["rf"],
        "inverters, both TIAs": main["inverter"] + dummy["inverter"],
        "CS pair and RD": pair * np.ones_like(f),
        "followers": follower * np.ones_like(f),
        "input sinks": main["sink"] + dummy["sink"],
    }
    terms = {name: math.sqrt(np.trapezoid(density / zt, f)) for name, density in densities.items()}
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


# CHAIN
def chain_bandwidth(tia):
    h = transimpedance(FREQUENCIES, tia.av, tia.ro, tia.rf, tia.cx, tia.cy, tia.cm_total)
    h = h / (1 + 1j * FREQUENCIES / PAIR_POLE) / (1 + 1j * FREQUENCIES / FOLLOWER_POLE)
    return response_figures(FREQUENCIES, h)


def differential_dbohm(tia, pair_point):
    return 20 * math.log10(abs(tia.zg0) * pair_point["gain"] * FOLLOWER_GAIN)


def check_corner(corner, design, pair, folder):
    inverter = devices.inverter(corner, design.wn, design.wp, design.l, folder=folder)
    rsil = Rsil(corner, folder)
    tia = evaluate(corner, inverter, rsil.resistance(design.rf_length), rsil, design.cy_add, design.cm_add)
    point = pair.at(corner, inverter["vm"])
    chain_f3db, chain_peaking = chain_bandwidth(tia)
    noise = noise_budget(tia, point, corner)
    return {"tia": tia, "pair": point, "zt_dbohm": differential_dbohm(tia, point), "chain_f3db": chain_f3db,
            "chain_peaking": chain_peaking, "noise": noise, "rsil": rsil.sheet}


# BUDGET
def flat_candidates(corner, ratio, zg0, rsil, folder):
    candidates = [realise(corner, length, ratio, zg0, rsil, folder, simulate=False)[:2] for length in LENGTHS]
    flat_ones = [tia for tia, flat in candidates if flat]
    best = max(flat_ones or [tia for tia, _ in candidates], key=lambda tia: tia.f3db)
    return best, candidates


def highest_gain(corner, ratio, floor, rsil, folder, f_target):
    """Largest |Zg0| whose flat TIA still gives the chain f_target; never below the floor."""

    def reaches(zg0):
        return chain_bandwidth(flat_candidates(corner, ratio, zg0, rsil, folder)[0])[0] >= f_target

    if not reaches(floor):
        return floor
    low, high = floor, 4 * floor
    if reaches(high):
        return high
    for _ in range(30):
        middle = math.sqrt(low * high)
        if reaches(middle):
            low = middle
        else:
            high = middle
        if high / low - 1 < 2e-3:
            break
    return low


def cy_and_cm_levers(corner, length, ratio, zg0, rsil, folder):
    levers = []
    unit = devices.inverter(corner, 10e-6, 10e-6 * ratio, length, folder=folder)
    if not flat_width(corner, unit, zg0, rsil)[1]:
        low, high = 0.0, 1e-12
        if flat_width(corner, unit, zg0, rsil, cy_add=high)[1]:
            for _ in range(40):
                middle = 0.5 * (low + high)
                if flat_width(corner, unit, zg0, rsil, cy_add=middle)[1]:
                    high = middle
                else:
                    low = middle
            levers.append(("Cy", high, realise(corner, length, ratio, zg0, rsil, folder, cy_add=high,
                                                simulate=False)[0]))
    for cm_add in (5e-15, 10e-15, 20e-15):
        levers.append(("Cm", cm_add, realise(corner, length, ratio, zg0, rsil, folder, cm_add=cm_add,
                                             simulate=False)[0]))
    return levers


def budget(corner, folder=None, f_target=F_TARGET):
    folder = devices.run_folder(folder)
    report = {"corner": corner, "f_target": f_target}
    rsil = Rsil(corner, folder)
    fast_rsil = Rsil("ff_cold", folder)
    ratio = devices.ratio_for_trip_point(corner, LENGTHS[0], folder=folder)
    report["ratio"] = ratio
    vm_slow = devices.inverter("ss_cold", 10e-6, 10e-6 * ratio, LENGTHS[0], folder=folder)["vm"]
    vm_fast = devices.inverter("ff_cold", 10e-6, 10e-6 * ratio, LENGTHS[0], folder=folder)["vm"]
    floor_scale = 1.0

    # gain split set where rsil is lowest, then TIA gain raised while the chain keeps its bandwidth
    for attempt in range(4):
        pair = Pair(vm_slow, folder)
        fast_pair = pair.at("ff_cold", vm_fast)
        tia_fast = 10 ** (ZT_TARGET_DBOHM / 20) / (fast_pair["gain"] * FOLLOWER_GAIN)
        floor = floor_scale * tia_fast * rsil.sheet / fast_rsil.sheet
        zg0 = highest_gain(corner, ratio, floor, rsil, folder, f_target)
        best, candidates = flat_candidates(corner, ratio, zg0, rsil, folder)
        design, flat, iterations = realise(corner, best.l, ratio, zg0, rsil, folder)

        vm_slow = devices.inverter("ss_cold", design.wn, design.wp, design.l, folder=folder)["vm"]
        pair = Pair(vm_slow, folder)
        fast = check_corner("ff_cold", design, pair, folder)
        vm_fast = fast["tia"].vm
        shortfall = ZT_TARGET_DBOHM - fast["zt_dbohm"]
        if shortfall < 0.05:
            break
        floor_scale *= 10 ** ((shortfall + 0.02) / 20)
    fast_pair = fast["pair"]
    tia_fast = floor_scale * 10 ** (ZT_TARGET_DBOHM / 20) / (fast_pair["gain"] * FOLLOWER_GAIN)
    floor = tia_fast * rsil.sheet / fast_rsil.sheet
    report.update(split={"pair_ff": fast_pair, "tia_ff": tia_fast, "floor": floor}, pair_width=pair.width,
                  candidates=candidates, design=design, flat=flat, iterations=iterations, zg0_target=zg0)

    # Butterworth mapping at the TIA bandwidth the chain needs
    try:
        report["mapping"] = first_cut(corner, ratio, zg0, 2 * math.pi * design.f3db, rsil, folder, design.l)
    except ValueError as error:
        report["mapping"] = {"error": str(error)}

    # Cy and Cm levers at minimum length when it is not flat, and at the chosen length
    levers = []
    lengths = [design.l]
    if not candidates[0][1] and design.l != LENGTHS[0]:
        lengths.insert(0, LENGTHS[0])
    for length in lengths:
        levers += cy_and_cm_levers(corner, length, ratio, zg0, rsil, folder)
    report["levers"] = levers

    # every corner on the proposed sizing
    report["corners"] = {name: check_corner(name, design, pair, folder) for name in devices.CORNERS}
    return report


# CIRCUIT AS BUILT
@dataclass(frozen=True)
class Sizing:
    wn: float
    l: float
    rf_length: float
    rd_length: float
    pair_width: float
    ratio: float = 2.0                # Wp/Wn
    inverter_finger: float = 2.5e-6
    pair_length: float = 0.2e-6

    @property
    def wp(self):
        return self.ratio * self.wn


BUILT = Sizing(wn=50e-6, l=0.2e-6, rf_length=70e-6, rd_length=36e-6, pair_width=56e-6)
# The trimmed network gives about this Rf at 27 C at each corner's code (trim bench); the budget
# models it as one rsil of that resistance at the corner's sheet resistance
TRIMMED_RF = 1028.5
SHEET_27C = {"bcs": 6.02, "typ": 7.00, "wcs": 7.98}


def built_at(corner):
    sheet = SHEET_27C[devices.CORNERS[corner]["passives"]]
    return replace(BUILT, rf_length=round(TRIMMED_RF / sheet * (RF_WIDTH + 0.01e-6), 8))
BUILT_WIRE = 10e-15               # pad to the core's in pin
TM_WIRE = 1e-15
PM_WIRE = 6e-15
DUMMY_INPUT = 550e-15             # cmim on ind
RD_WIDTH = 0.5e-6
PAIR_UNIT = 10e-6
PAIR_VGS = tuple(round(0.2 + 0.025 * k, 3) for k in range(33))
TAIL_RATIO = 200 / 56             # Mt width over CS width
TAIL_PROBE = 0.02                 # Mt drain voltage at which its on-resistance is read
CTLT_MARGIN = 0.2                 # ctlt kept this far below the rail
BUILT_FOLLOWER = {"width": 100e-6, "length": 0.3e-6, "current": 320e-6, "load": C_LOAD + 5e-15}

# signoff run on the extracted channel (README results)
MEASURED = {
    "tt": {"bw": 1.304e9, "noise": 285.4e-9, "zt": 66.14},
    "ss_cold": {"bw": 0.9534e9, "noise": 344.4e-9, "zt": 65.81},
    "ss_hot": {"bw": 0.9307e9, "noise": 351.3e-9, "zt": 66.71},
    "ff_cold": {"bw": 1.55e9, "noise": 261.4e-9, "zt": 66.13},
    "ff_hot": {"bw": 1.203e9, "noise": 279.3e-9, "zt": 67.19},
    "ss_bcs_cold": {"bw": 1.066e9, "noise": 343.4e-9, "zt": 64.08},
}
MEASURED_POWER_TT = 4.966e-3


def rising(x, y):
    """Leading part of a sweep where y rises, so that it can be inverted by interpolation."""
    keep = np.concatenate(([True], np.diff(y) > 0))
    stop = len(keep) if keep.all() else int(np.argmin(keep))
    return x[:stop], y[:stop]


def tail_resistance(corner, sizing, folder=None):
    """Mt in triode with ctlt at its highest level, scaled from a unit device."""
    vdd = devices.CORNERS[corner]["vdd"]
    sweep = devices.gate_sweep(corner, "n", PAIR_UNIT, sizing.pair_length, TAIL_PROBE, folder=folder)
    scale = TAIL_RATIO * sizing.pair_width / PAIR_UNIT
    return TAIL_PROBE / (float(np.interp(vdd - CTLT_MARGIN, sweep["vgs"], sweep["id"])) * scale)


def pair_stage(corner, gate, sizing, follower_cin, folder=None):
    """One side of the CS pair at the drop the loop holds, or at what Mt fully on allows."""
    vdd = devices.CORNERS[corner]["vdd"]
    resistor = devices.rsil(corner, RD_WIDTH, sizing.rd_length, folder=folder)
    rd = resistor["r"]
    vds = round((1 - DROP_FRACTION) * vdd - TAIL_PROBE, 3)
    sweep = devices.gate_sweep(corner, "n", PAIR_UNIT, sizing.pair_length, vds, folder=folder)
    scale = sizing.pair_width / PAIR_UNIT
    vgs_axis, id_axis = rising(sweep["vgs"], sweep["id"])

    # Mt fully on: each side carries what its gate drive leaves after the tail's own drop
    tail = tail_resistance(corner, sizing, folder)
    low, high = 0.0, float(id_axis[-1]) * scale
    for _ in range(60):
        middle = 0.5 * (low + high)
        if np.interp(gate - 2 * middle * tail, vgs_axis, id_axis) * scale > middle:
            low = middle
        else:
            high = middle
    available = low
    current = min(DROP_FRACTION * vdd / rd, available)
    vgs = float(np.interp(current / scale, id_axis, vgs_axis))
    gm, gds, sid, sfl = (float(np.interp(vgs, sweep["vgs"], sweep[key])) * scale
                         for key in ("gm", "gds", "sid", "sfl"))
    caps = devices.mos_capacitances(corner, "n", PAIR_UNIT, sizing.pair_length, vds, PAIR_VGS, folder=folder)
    cgg, cgd, cdd = (float(np.interp(vgs, caps["vgs"], caps[key])) * scale for key in ("cgg", "cgd", "cdd"))
    load = 1 / (1 / rd + gds)
    gain = gm * load
    c_out = cdd + resistor["c_end"] + follower_cin + PM_WIRE
    if not all(math.isfinite(value) and value > 0 for value in (current, gm, gain, cgg, cdd)):
        raise devices.SimulationError(f"pair at {corner} has no plausible operating point")
    return {"rd": rd, "id": current, "drop": current * rd, "gate": gate, "vgs": vgs, "gm": gm, "gds": gds,
            "gain": gain, "gm_id": gm / current, "sid": sid, "sfl": sfl, "held": bool(current < available),
            "c_in": cgg + cgd * gain, "c_out": c_out, "pole": 1 / (2 * math.pi * load * c_out)}


def chain_from_parts(corner, inverter, rf, rf_length, rf_cap, pair_point, follower):
    c_input = C_DIODE + C_PAD + BUILT_WIRE
    cx = c_input + inverter["ci"] + rf_cap
    cy = pair_point["c_in"] + TM_WIRE + inverter["co"] + rf_cap
    cm = inverter["cm"] + C_RF_PARALLEL
    tia = tia_point(corner, inverter, rf, rf_length, cx, cy, cm, c_input)
    h = transimpedance(FREQUENCIES, tia.av, tia.ro, tia.rf, tia.cx, tia.cy, tia.cm_total)
    h = h / (1 + 1j * FREQUENCIES / pair_point["pole"]) / (1 + 1j * FREQUENCIES / follower["f3db"])
    chain_f3db, chain_peaking = response_figures(FREQUENCIES, h)
    noise = noise_budget(tia, pair_point, corner, follower_gm=follower["gm"], dummy_input=DUMMY_INPUT)
    vdd = devices.CORNERS[corner]["vdd"]
    return {"corner": corner, "tia": tia, "pair": pair_point, "follower": follower,
            "zt_dbohm": 20 * math.log10(abs(tia.zg0) * pair_point["gain"] * follower["gain"]),
            "chain_f3db": chain_f3db, "chain_peaking": chain_peaking, "noise": noise,
            "power": vdd * 2 * (inverter["id"] + pair_point["id"] + follower["id"])}


def channel(corner, sizing=BUILT, folder=None):
    """The budget's equations on simulated devices of one sizing: TIA, pair, followers, noise, power."""
    vdd = devices.CORNERS[corner]["vdd"]
    inverter = devices.inverter(corner, sizing.wn, sizing.wp, sizing.l, finger_width=sizing.inverter_finger,
                                folder=folder)
    feedback = devices.rsil(corner, RF_WIDTH, sizing.rf_length, folder=folder)
    follower = devices.follower(corner, BUILT_FOLLOWER["width"], BUILT_FOLLOWER["length"],
                                BUILT_FOLLOWER["current"], BUILT_FOLLOWER["load"], (1 - DROP_FRACTION) * vdd,
                                folder=folder)
    # the standing sink current flows through Rf and lifts tm above the trip point
    gate = inverter["vm"] + SINK_STANDING * feedback["r"] * inverter["av"] / (1 + inverter["av"])
    pair_point = pair_stage(corner, gate, sizing, follower["cin"], folder)
    return chain_from_parts(corner, inverter, feedback["r"], sizing.rf_length, feedback["c_end"], pair_point,
                            follower)


def flat_on_built_loads(corner, built, sizing=BUILT, folder=None):
    """The budget's flat-width rule at the built length, |Zg0| and loads, the inverter simulated at each pass."""
    rsil = Rsil(corner, folder)
    c_input = C_DIODE + C_PAD + BUILT_WIRE
    cy_add = built["pair"]["c_in"] + TM_WIRE - C_LOAD
    zg0 = abs(built["tia"].zg0)
    unit = devices.inverter(corner, 10e-6, 10e-6 * sizing.ratio, sizing.l, finger_width=sizing.inverter_finger,
                            folder=folder)
    previous = unit["wn"]
    for _ in range(8):
        wn, flat = flat_width(corner, unit, zg0, rsil, cy_add=cy_add, c_input=c_input)
        unit = devices.inverter(corner, wn, wn * sizing.ratio, sizing.l, finger_width=sizing.inverter_finger,
                                folder=folder)
        if abs(wn / previous - 1) < 0.01:
            break
        previous = wn
    rf = feedback_resistor(unit, zg0)
    point = chain_from_parts(corner, unit, rf, rsil.length(rf), rsil.end_cap(rf), built["pair"], built["follower"])
    point["flat"] = flat
    return point


def against_built(folder=None, corners=None):
    folder = devices.run_folder(folder)
    corners = list(devices.CORNERS) if corners is None else corners
    rows = {}
    for corner in corners:
        built = channel(corner, built_at(corner), folder)
        flat = flat_on_built_loads(corner, built, built_at(corner), folder)
        try:
            report = budget(corner, folder)
            proposal = {"tia": report["design"], "check": report["corners"][corner],
                        "f_target": report["f_target"], "ratio": report["ratio"]}
        except (devices.SimulationError, ValueError) as error:
            proposal = {"error": str(error)}
        rows[corner] = {"built": built, "flat": flat, "proposal": proposal}
    return rows

# REPORT
def si(value, unit, digits=3):
    prefixes = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
                (1e-12, "p"), (1e-15, "f")]
    for scale, prefix in prefixes:
        if abs(value) >= scale:
            return f"{value / scale:.{digits}g} {prefix}{unit}"
    return f"{value:.{digits}g} {unit}"


def table(headings, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(headings, *rows)]
    lines = ["  ".join(str(item).rjust(width) for item, width in zip(headings, widths))]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(item).rjust(width) for item, width in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def tia_row(tia):
    return [f"{tia.wn * 1e6:.1f}", f"{tia.wp * 1e6:.1f}", f"{tia.l * 1e6:.2f}", f"{tia.rf:.0f}",
            f"{tia.av:.1f}", f"{tia.ro:.0f}", f"{tia.ci * 1e15:.1f}", f"{tia.co * 1e15:.1f}",
            f"{tia.cm_total * 1e15:.1f}", f"{tia.q:.3f}", f"{tia.f3db / 1e9:.3f}", f"{abs(tia.zg0):.0f}",
            f"{tia.power * 1e3:.2f}"]


TIA_HEADINGS = ["Wn um", "Wp um", "L um", "Rf ohm", "Av", "Ro ohm", "Ci fF", "Co fF", "Cm fF", "Q",
                "f3dB GHz", "Zg0 ohm", "P mW"]


def render(report):
    corner = report["corner"]
    spec = devices.CORNERS[corner]
    design = report["design"]
    out = [f"SUMRIX TIA budget at {corner} ({spec['vdd']:.2f} V, {spec['temp']:.0f} C), "
           f"target {report['f_target'] / 1e9:.2f} GHz, Q {Q_FLAT:.3f}",
           f"input Cd {C_DIODE * 1e15:.0f} + pad {C_PAD * 1e15:.0f} + wire {C_WIRE * 1e15:.0f} fF, "
           f"load {C_LOAD * 1e15:.0f} fF, PMOS/NMOS width ratio {report['ratio']:.2f} (trip point VDD/2)", ""]

    split = report["split"]
    pair_ff = split["pair_ff"]
    out.append(f"Gain split: pair at ff_cold {pair_ff['gain']:.2f} (gm/Id {pair_ff['gm_id']:.1f} x drop "
               f"{pair_ff['drop']:.3f} V), follower {FOLLOWER_GAIN:.2f}, so the TIA needs "
               f"{split['tia_ff']:.0f} ohm at ff_cold for {ZT_TARGET_DBOHM:.0f} dBOhm, {split['floor']:.0f} ohm here. "
               f"|Zg0| raised to {report['zg0_target']:.0f} ohm, the most that keeps the chain at "
               f"{report['f_target'] / 1e9:.2f} GHz. CS pair W {report['pair_width'] * 1e6:.1f} um, "
               f"L {PAIR_LENGTH * 1e6:.2f} um.")
    out.append("")

    mapping = report["mapping"]
    if "error" in mapping:
        out.append(f"Butterworth mapping: {mapping['error']}")
    else:
        inverter = mapping["inverter"]
        out.append(f"Butterworth mapping (f0 {design.f3db / 1e9:.3f} GHz, first-cut inverter at "
                   f"L {mapping['l'] * 1e6:.2f} um, {mapping['iterations']} passes): Av {mapping['av']:.1f}, "
                   f"Ro {mapping['ro']:.0f} ohm, Rf {mapping['rf']:.0f} ohm, Wn {mapping['wn'] * 1e6:.1f} um; "
                   f"Cx {mapping['cx'] * 1e15:.0f} fF, Cy {mapping['cy'] * 1e15:.0f} fF, "
                   f"Cm {mapping['cm'] * 1e15:.1f} fF.")
        verdict = "meets" if inverter["av"] >= mapping["av"] else "falls short of"
        out.append(f"  that inverter gives Av {inverter['av']:.1f} (gm/gds), which {verdict} the Av the mapping asks.")
    out.append("")

    out.append("Length lever (Av is the inverter's own, W sets Q, Rf sets Zg0):")
    rows = [tia_row(tia) + ["yes" if flat else "no"] for tia, flat in report["candidates"]]
    out.append(table(TIA_HEADINGS + ["flat"], rows))
    out.append("")

    out.append(f"Proposed TIA ({report['iterations']} simulated passes, Rf rsil w {RF_WIDTH * 1e6:.1f} um "
               f"l {design.rf_length * 1e6:.1f} um):")
    out.append(table(TIA_HEADINGS, [tia_row(design)]))
    if not report["flat"]:
        out.append(f"  Q = {Q_FLAT:.3f} is not reached: best Q {design.q:.3f} "
                   f"(Q_max with Cm = 0 would be {q_max(design.av, design.cx, design.cy):.3f}).")
    if design.f3db < report["f_target"]:
        out.append(f"  {corner} reaches {design.f3db / 1e9:.3f} GHz, short of {report['f_target'] / 1e9:.2f} GHz; "
                   "levers tried: length (table above), Cy and Cm (below).")
    out.append("")

    out.append("Cy and Cm levers (Cy: output load added until Q reaches 0.707; Cm: capacitor across Rf):")
    rows = [[name, f"{value * 1e15:.1f}"] + tia_row(tia) for name, value, tia in report["levers"]]
    out.append(table(["lever", "added fF"] + TIA_HEADINGS, rows))
    out.append("")

    out.append("Proposed sizing at every corner (Rf and RD follow rsil):")
    rows = []
    for name, check in report["corners"].items():
        tia, point = check["tia"], check["pair"]
        rows.append([name, f"{check['rsil']:.2f}", f"{tia.rf:.0f}", f"{tia.av:.1f}", f"{tia.ro:.0f}",
                     f"{tia.q:.3f}", f"{tia.f3db / 1e9:.3f}", f"{tia.peaking:.2f}", f"{abs(tia.zg0):.0f}",
                     f"{point['gain']:.2f}", f"{point['drop']:.3f}", f"{check['zt_dbohm']:.1f}",
                     f"{check['chain_f3db'] / 1e9:.3f}", f"{check['noise']['total'] * 1e9:.0f}",
                     f"{tia.power * 1e3:.2f}"])
    out.append(table(["corner", "rsil", "Rf", "Av", "Ro", "Q", "TIA GHz", "pk dB", "Zg0", "pair", "drop V",
                      "ZT dBOhm", "chain GHz", "noise nA", "TIA mW"], rows))
    low = worst_corner({name: check["chain_f3db"] for name, check in report["corners"].items()}, "min")
    gain = worst_corner({name: check["zt_dbohm"] for name, check in report["corners"].items()}, "min")
    noisy = worst_corner({name: check["noise"]["total"] for name, check in report["corners"].items()}, "max")
    out.append(f"  worst: chain bandwidth {low[1] / 1e9:.3f} GHz at {low[0]}, ZT {gain[1]:.1f} dBOhm at "
               f"{gain[0]}, noise {noisy[1] * 1e9:.0f} nA at {noisy[0]}")
    out.append("")

    noise = report["corners"][corner]["noise"]
    out.append(f"Input-referred noise at {corner}, {NOISE_BAND[0] / 1e6:.0f} MHz to {NOISE_BAND[1] / 1e9:.0f} GHz:")
    out.append(table(["term", "nA rms"], [[name, f"{value * 1e9:.0f}"] for name, value in noise.items()]))
    return "\n".join(out)


QUANTITIES = [
    ("Wn (um)", lambda tia, check: tia.wn * 1e6, "{:.1f}"),
    ("Wp (um)", lambda tia, check: tia.wp * 1e6, "{:.1f}"),
    ("Rf (ohm)", lambda tia, check: tia.rf, "{:.0f}"),
    ("Av", lambda tia, check: tia.av, "{:.1f}"),
    ("Ro (ohm)", lambda tia, check: tia.ro, "{:.0f}"),
    ("Q", lambda tia, check: tia.q, "{:.3f}"),
    ("TIA (GHz)", lambda tia, check: tia.f3db / 1e9, "{:.3f}"),
    ("Chain (GHz)", lambda tia, check: check["chain_f3db"] / 1e9, "{:.3f}"),
    ("zt (dBOhm)", lambda tia, check: check["zt_dbohm"], "{:.1f}"),
    ("Noise (nA)", lambda tia, check: check["noise"]["total"] * 1e9, "{:.0f}"),
]


def difference_percent(name, value, reference):
    """Percent of the reference; zt is compared as transimpedance in ohm, not in dB."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise ValueError(f"{name}: cannot compare {value!r} with {reference!r}")
    if name.startswith("zt"):
        return 100 * (10 ** ((value - reference) / 20) - 1)
    return 100 * (value / reference - 1)


def proposal_reason(corner, built, proposal):
    if "error" in proposal:
        return f"The budget gives no proposal at {corner} ({proposal['error']})."
    tia, check = proposal["tia"], proposal["check"]
    return (f"The proposal takes the highest abs(Zg0) that keeps its own chain at "
            f"{proposal['f_target'] / 1e9:.1f} GHz ({abs(tia.zg0):.0f} ohm against {abs(built['tia'].zg0):.0f} ohm "
            f"built) at L {tia.l * 1e6:.2f} um and Wp/Wn {proposal['ratio']:.2f}, with Cy {tia.cy * 1e15:.0f} fF, "
            f"a pair gain of {check['pair']['gain']:.2f} and a {PAIR_POLE / 1e9:.0f} GHz pair pole where the built "
            f"TIA sees {built['tia'].cy * 1e15:.0f} fF, {built['pair']['gain']:.2f} and "
            f"{built['pair']['pole'] / 1e9:.1f} GHz.")


def flat_reason(corner, built, flat):
    width = difference_percent("Wn", built["tia"].wn, flat["tia"].wn)
    side = "wider" if width > 0 else "narrower"
    if not flat["flat"]:
        return (f"On the built loads Q never reaches 0.707 (at most {flat['tia'].q:.3f}), so the rule returns the "
                f"width of highest Q and the built inverter is {abs(width):.0f} percent {side}.")
    return (f"The built inverter is {abs(width):.0f} percent {side} than the widest flat one at its own abs(Zg0) "
            f"and loads, so its Q is {built['tia'].q:.3f}.")


def rst_table(headings, rows):
    """Simple table; the first column of every row must be filled, or RST reads it as a continuation."""
    if any(not str(row[0]).strip() for row in rows):
        raise ValueError("every row needs its first cell")
    widths = [max(len(str(row[k])) for row in [headings] + rows) for k in range(len(headings))]
    rule = " ".join("=" * width for width in widths)

    def line(row):
        return " ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip()

    return [rule, line(headings), rule] + [line(row) for row in rows] + [rule]


def quantity_rows(label, tia, check, reference):
    values = [function(tia, check) for _, function, _ in QUANTITIES]
    shown = [form.format(value) for value, (_, _, form) in zip(values, QUANTITIES)]
    if reference is None:
        return [[label] + shown], values
    percent = [f"{round(difference_percent(name, value, base)) + 0:+d}"
               for value, base, (name, _, _) in zip(values, reference, QUANTITIES)]
    return [[label] + shown, [f"{label}, percent"] + percent], values


def render_built(rows):
    out = [".. Generated by make budget (python3 -m model.budget --built doc/budget.rst in model/budget.py). "
           "Do not edit by hand.", "",
           "Error budget against the circuit as built", "=" * 41, "",
           "We evaluate the budget's equations on simulated devices of the channel as built, at every corner. "
           f"The inverter is {BUILT.wn * 1e6:.0f}/{BUILT.wp * 1e6:.0f} um at L {BUILT.l * 1e6:.1f} um (20 and 40 "
           f"fingers). Rf is the trimmed network at the corner's code, about {TRIMMED_RF:.0f} Ohm at 27 C, taken as one "
           f"rsil {RF_WIDTH * 1e6:.1f} um wide: " + ", ".join(f"{built_at(name).rf_length * 1e6:.1f} um at {name}"
                                                          for name in ("ff_cold", "tt", "ss_cold")) +
           " (bcs, typical and wcs sheet resistance). Each pair side is "
           f"{BUILT.pair_width * 1e6:.0f} um at L {BUILT.pair_length * 1e6:.1f} um with RD rsil "
           f"{RD_WIDTH * 1e6:.1f} x {BUILT.rd_length * 1e6:.0f} um at a {DROP_FRACTION:.2f} VDD drop, and the "
           f"followers are {BUILT_FOLLOWER['width'] * 1e6:.0f}/{BUILT_FOLLOWER['length'] * 1e6:.2f} um at "
           f"{BUILT_FOLLOWER['current'] * 1e3:.2f} mA into {BUILT_FOLLOWER['load'] * 1e15:.0f} fF.", "",
           "The model is built as follows:", "",
           f"- Cx is {(C_DIODE + C_PAD + BUILT_WIRE) * 1e15:.0f} fF (photodiode, pad and wire) plus the inverter "
           "input and the Rf body.",
           "- Cy is the CS gate with its Miller capacitance, the inverter output and the Rf body.",
           "- The CS gate sits above the trip point by the standing sink current times Rf. The tail Mt is taken "
           f"in triode with ctlt {CTLT_MARGIN:.1f} V below the rail, and the drop is held only where the CS "
           "devices can carry the current.",
           f"- The pair pole is RD against the CS drain, the RD body, the follower input and {PM_WIRE * 1e15:.0f} fF "
           "of wire. The follower is a single pole at its simulated -3 dB frequency.",
           "- Power counts both inverters, both pair sides and both followers.", "",
           "Each corner has three rows:", "",
           "- built: the budget's equations on the built devices",
           "- proposal: the budget's own sizing at that corner (``python3 -m model.budget --corner CORNER``), "
           f"with its {C_LOAD * 1e15:.0f} fF load, its own pair and a {PAIR_POLE / 1e9:.0f} GHz pair pole",
           "- flat: the budget's flat-width rule (widest Wn with Q at least 0.707) at the built length, "
           "abs(Zg0) and loads, with the inverter simulated at that width", "",
           "The percent rows give the difference from the built row. For zt the difference is taken on the "
           "transimpedance in ohm.", ""]

    table_rows = []
    for corner, row in rows.items():
        built = row["built"]
        shown, reference = quantity_rows("built", built["tia"], built, None)
        table_rows += [[corner] + shown[0]]
        proposal = row["proposal"]
        if "error" in proposal:
            table_rows.append([corner, "proposal"] + ["none"] * len(QUANTITIES))
        else:
            table_rows += [[corner] + line for line in quantity_rows("proposal", proposal["tia"], proposal["check"],
                                                                      reference)[0]]
        table_rows += [[corner] + line for line in quantity_rows("flat", row["flat"]["tia"], row["flat"],
                                                                  reference)[0]]
    out += rst_table(["Corner", "Row"] + [name for name, _, _ in QUANTITIES], table_rows)

    out += ["", "Reasons", "-------", ""]
    for corner, row in rows.items():
        out.append(f"- {corner}: {proposal_reason(corner, row['built'], row['proposal'])} "
                   f"{flat_reason(corner, row['built'], row['flat'])}")

    out += ["", "Model against the extracted channel", "-" * 35, "",
            "The measured figures are from ``signoff run signoff/sumrix.toml`` on the extracted channel. "
            "The ratios and offsets are the calibration that ``make design-space`` applies at each corner.", ""]
    table_rows = []
    for corner, row in rows.items():
        built = row["built"]
        measured = MEASURED[corner]
        table_rows.append([corner, f"{built['chain_f3db'] / 1e9:.3f}", f"{measured['bw'] / 1e9:.3f}",
                           f"{measured['bw'] / built['chain_f3db']:.3f}", f"{built['noise']['total'] * 1e9:.0f}",
                           f"{measured['noise'] * 1e9:.0f}", f"{measured['noise'] / built['noise']['total']:.3f}",
                           f"{built['zt_dbohm']:.2f}", f"{measured['zt']:.2f}",
                           f"{measured['zt'] - built['zt_dbohm']:+.2f}"])
    out += rst_table(["Corner", "Chain, model (GHz)", "Chain, measured (GHz)", "Ratio", "Noise, model (nA)",
                      "Noise, measured (nA)", "Ratio", "zt, model (dBOhm)", "zt, measured (dBOhm)", "Offset (dB)"],
                     table_rows)
    if "tt" in rows:
        power = rows["tt"]["built"]["power"]
        out += ["", f"At tt the model's supply power is {power * 1e3:.2f} mW against {MEASURED_POWER_TT * 1e3:.2f} mW "
                f"measured. The remaining {(MEASURED_POWER_TT - power) * 1e3:.2f} mW is drawn by the OTAs, the bias "
                "and the input sinks."]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.budget")
    parser.add_argument("--corner", default="ss_cold", choices=sorted(devices.CORNERS))
    parser.add_argument("--run-dir", default=None, help="folder for the ngspice decks and logs")
    parser.add_argument("--f3db", type=float, default=F_TARGET / 1e9, help="TIA bandwidth target in GHz")
    parser.add_argument("--built", metavar="RST", default=None,
                        help="compare the circuit as built with the budget at every corner and write RST")
    parser.add_argument("--spec", default="build/signoff/sumrix/spec",
                        help="spec folder of a signoff run, whose mismatch samples the output offset is set against")
    args = parser.parse_args(argv)
    try:
        if args.built:
            folder = devices.run_folder(args.run_dir)
            text = (render_built(against_built(folder)) + trim_cost.section(folder)
                    + offset_budget.section(folder, args.spec))
        else:
            text = render(budget(args.corner, args.run_dir, args.f3db * 1e9))
    except (devices.SimulationError, ValueError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        return 1
    if args.built:
        Path(args.built).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

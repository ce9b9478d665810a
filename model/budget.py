import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np

from model import devices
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


def evaluate(corner, inverter, rf, rsil, cy_add=0.0, cm_add=0.0, c_input=None):
    c_input = C_DIODE + C_PAD + C_WIRE if c_input is None else c_input
    c_end = rsil.end_cap(rf)
    cx = c_input + inverter["ci"] + c_end
    cy = C_LOAD + inverter["co"] + c_end + cy_add
    cm = inverter["cm"] + C_RF_PARALLEL + cm_add
    zg0, w0, q = tia_parameters(inverter["av"], inverter["ro"], rf, cx, cy, cm)
    h = transimpedance(FREQUENCIES, inverter["av"], inverter["ro"], rf, cx, cy, cm)
    f3db, peaking = response_figures(FREQUENCIES, h)
    return Tia(corner=corner, l=inverter["l"], wn=inverter["wn"], wp=inverter["wp"], rf=rf,
               rf_length=rsil.length(rf), av=inverter["av"], ro=inverter["ro"], gm=inverter["gm"],
               ci=inverter["ci"], co=inverter["co"], cm=inverter["cm"], cx=cx, cy=cy, cm_total=cm,
               zg0=zg0, f0=w0 / 2 / math.pi, q=q, f3db=f3db, peaking=peaking,
               power=inverter["power"], vm=inverter["vm"], cy_add=cy_add, cm_add=cm_add,
               inverter=inverter)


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


def flat_width(corner, unit, zg0, rsil, cy_add=0.0, cm_add=0.0):
    """Widest NMOS width with Q at or above 1/sqrt(2), or the width of highest Q if Q never gets there."""

    def q_at(wn):
        inverter = scaled(unit, wn)
        rf = feedback_resistor(inverter, zg0)
        c_end = rsil.end_cap(rf)
        cx = C_DIODE + C_PAD + C_WIRE + inverter["ci"] + c_end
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
    z = tia_matrix(f, tia.inverter, tia.rf, c_input + tia.cx - (C_DIODE + C_PAD + C_WIRE), tia.cy,
                   tia.cm_total)
    zyx, zyy = z[:, 1, 0], z[:, 1, 1]
    return {
        "rf": 4 * kt / tia.rf * np.abs(zyx - zyy) ** 2,
        "inverter": (tia.inverter["sid"] + tia.inverter["sfl"] / f) * np.abs(zyy) ** 2,
        "sink": sink_density(sink_current, kt) * np.abs(zyx) ** 2,
    }


def noise_budget(tia, pair_point, corner):
    kt = BOLTZMANN * (devices.CORNERS[corner]["temp"] + 273.15)
    f = np.logspace(math.log10(NOISE_BAND[0]), math.log10(NOISE_BAND[1]), 1201)
    zt = np.abs(tia_matrix(f, tia.inverter, tia.rf, tia.cx, tia.cy, tia.cm_total)[:, 1, 0]) ** 2
    main = tia_output_noise(f, tia, kt, SINK_STANDING + PHOTO_AVERAGE, C_DIODE + C_PAD + C_WIRE)
    dummy = tia_output_noise(f, tia, kt, SINK_STANDING, C_DIODE + C_WIRE)

    # pair and followers referred to the TIA output, both halves
    pair = 2 * (pair_point["sid"] + pair_point["sfl"] / f + 4 * kt / pair_point["rd"]) / pair_point["gm"] ** 2
    gm_follower = FOLLOWER_GM_ID * FOLLOWER_CURRENT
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.budget")
    parser.add_argument("--corner", default="ss_cold", choices=sorted(devices.CORNERS))
    parser.add_argument("--run-dir", default=None, help="folder for the ngspice decks and logs")
    parser.add_argument("--f3db", type=float, default=F_TARGET / 1e9, help="TIA bandwidth target in GHz")
    args = parser.parse_args(argv)
    try:
        report = budget(args.corner, args.run_dir, args.f3db * 1e9)
    except (devices.SimulationError, ValueError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        return 1
    print(render(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())

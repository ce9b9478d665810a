import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from model.measure import bandwidth_3db, read_ngspice_table


# CORNERS
CORNERS = {
    "tt": {"process": "tt", "passives": "typ", "temp": 27.0, "vdd": 1.20},
    "ss_cold": {"process": "ss", "passives": "wcs", "temp": 0.0, "vdd": 1.08},
    "ss_hot": {"process": "ss", "passives": "wcs", "temp": 85.0, "vdd": 1.08},
    "ff_cold": {"process": "ff", "passives": "bcs", "temp": 0.0, "vdd": 1.32},
    "ff_hot": {"process": "ff", "passives": "bcs", "temp": 85.0, "vdd": 1.32},
    "ss_bcs_cold": {"process": "ss", "passives": "bcs", "temp": 0.0, "vdd": 1.08},
}

OSDI_MODELS = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
FINGER_WIDTH = 2e-6
AC_FREQUENCY = 100e6


class SimulationError(RuntimeError):
    pass


def memoised(function):
    # repeated sizing passes ask for the same cells, so results are kept for the process only
    results = {}

    def wrapper(*args, folder=None, **kwargs):
        key = (args, tuple(sorted(kwargs.items())))
        if key not in results:
            results[key] = function(*args, folder=folder, **kwargs)
        return results[key]

    wrapper.__name__ = function.__name__
    wrapper.__doc__ = function.__doc__
    return wrapper


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def corner_header(name):
    if name not in CORNERS:
        raise ValueError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}")
    corner = CORNERS[name]
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f"* corner {name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['passives']}",
        f".lib {models}/cornerCAP.lib cap_{corner['passives']}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ])


def spiceinit_text():
    osdi = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI_MODELS]
    return "\n".join(lines) + "\n"


def run_folder(folder=None):
    if folder is None:
        folder = os.environ.get("SUMRIX_RUN_DIR") or tempfile.mkdtemp(prefix="sumrix-")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists() or init.read_text() != spiceinit_text():
        init.write_text(spiceinit_text())
    return folder


# COMMAND BENCHES
def command_bench(name, run):
    """Runs a signoff command bench: run(header, netlist, folder) returns its figures, which are
    printed as 'name = value'. A missing variable, a failed simulation or a figure that is not
    finite gives a non-zero exit."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"{name}: {missing} is not set; run as a signoff command bench", file=sys.stderr)
        return 2
    try:
        figures = run(header, netlist, folder)
    except (SimulationError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        if not math.isfinite(value):
            print(f"{name}: {figure} is not finite", file=sys.stderr)
            return 1
        print(f"{figure} = {value:.6g}")
    return 0


# NGSPICE RUNNER
def nodesets_from(path):
    """.nodeset lines from an operating point printed by 'print all'. Each analysis of the channel
    solves its operating point anew, and from no guess that takes seconds of gmin stepping; from a
    seed's it converges at once. A nodeset only guides the first iterations, so the solution is the
    same."""
    lines = []
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.match(r"^(\S+) = (\S+)$", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if "#" in name or "(" in name or name.startswith("@"):
            continue
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is not finite")
        lines.append(f".nodeset v({name})={value:.9g}")
    if not lines:
        raise ValueError(f"{path}: no node voltages")
    return lines


def log_problems(log, allowed=()):
    """Lines of an ngspice log that void its run.

    ngspice often exits 0 after a failed analysis, so the log is read. An operating point that
    gmin stepping cannot reach but source stepping then does is converged, so the gmin lines
    are dropped when every failed true gmin stepping is followed by a completed source stepping."""
    keys = ("error", "transient op", "timestep too small", "singular matrix", "no convergence",
            "gmin stepping failed", "source stepping failed")
    lines = log.splitlines()
    problems = [line for line in lines
                if any(key in line.lower() for key in keys) and not any(key in line.lower() for key in allowed)]
    pending = 0
    unresolved = False
    for line in lines:
        lower = line.lower()
        if "true gmin stepping failed" in lower:
            pending += 1
        elif "source stepping completed" in lower and pending:
            pending -= 1
        elif "source stepping failed" in lower:
            unresolved = True
    if pending == 0 and not unresolved:
        problems = [line for line in problems if "gmin stepping failed" not in line.lower()]
    return problems


def run_ngspice(deck, name, folder=None, outputs=(), allowed=()):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = run_folder(folder)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck_path}: ngspice timed out") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)

    problems = log_problems(log, allowed)
    if result.returncode != 0 or problems:
        detail = "\n".join(problems[:8]) or log[-2000:]
        raise SimulationError(f"{deck_path}: ngspice failed (exit {result.returncode})\n{detail}")
    missing = [output for output in outputs if not (folder / output).exists()]
    if missing:
        raise SimulationError(f"{deck_path}: ngspice wrote no {', '.join(missing)}")
    return folder


def fingers(width, finger_width=FINGER_WIDTH):
    return max(1, int(math.ceil(width / finger_width - 1e-9)))


def mos_line(name, drain, gate, source, bulk, kind, width, length, finger_width=FINGER_WIDTH):
    return (f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind}mos "
            f"w={width:.6g} l={length:.6g} ng={fingers(width, finger_width)}")


def device_vector(name, kind, parameter):
    return f"@n.x{name}.nsg13_lv_{kind}mos[{parameter}]"


def two_port(table, frequency):
    # columns: per current vector, frequency, real, imaginary
    omega = 2 * math.pi * frequency
    row = table[0]
    values = [complex(row[3 * k + 1], row[3 * k + 2]) for k in range(len(row) // 3)]
    return [-value for value in values], omega


# INVERTER
@memoised
def inverter(corner, wn, wp, length, finger_width=FINGER_WIDTH, folder=None):
    vdd = CORNERS[corner]["vdd"]
    header = corner_header(corner)
    finger = {"finger_width": finger_width}

    # trip point
    operating = [
        "self-biased inverter at its trip point",
        header,
        "vdd vdd 0 {vdd}",
        mos_line("mn", "io", "io", "0", "0", "n", wn, length, **finger),
        mos_line("mp", "io", "io", "vdd", "vdd", "p", wp, length, **finger),
        ".control",
        "save v(io) i(vdd) " + " ".join(device_vector(f"m{kind}", kind, parameter)
                                        for kind in "np" for parameter in ("ids", "sid", "sfl")),
        f"dc vdd {vdd:g} {vdd:g} 0.1",
        "wrdata inverter_op.txt v(io) i(vdd) " + " ".join(
            device_vector(f"m{kind}", kind, parameter) for kind in "np" for parameter in ("sid", "sfl")),
        ".endc",
        ".end",
    ]
    folder = run_ngspice("\n".join(operating) + "\n", "inverter_op", folder, ["inverter_op.txt"])
    row = read_ngspice_table(folder / "inverter_op.txt", columns=12)[0]
    vm, supply_current = row[1], -row[3]
    sid = row[5] + row[9]
    sfl = row[7] + row[11]
    if not 0.05 * vdd < vm < 0.95 * vdd or supply_current <= 0:
        raise SimulationError(f"inverter trip point {vm:.3f} V, {supply_current:.3g} A is not plausible")

    # two-port at the trip point
    ports = [
        "inverter two-port at the trip point",
        header,
        "vdd vdd 0 {vdd}",
        f"vga ga 0 dc {vm:.9g} ac 1",
        f"vda da 0 dc {vm:.9g}",
        f"vgb gb 0 dc {vm:.9g}",
        f"vdb db 0 dc {vm:.9g} ac 1",
        mos_line("mna", "da", "ga", "0", "0", "n", wn, length, **finger),
        mos_line("mpa", "da", "ga", "vdd", "vdd", "p", wp, length, **finger),
        mos_line("mnb", "db", "gb", "0", "0", "n", wn, length, **finger),
        mos_line("mpb", "db", "gb", "vdd", "vdd", "p", wp, length, **finger),
        ".control",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        "wrdata inverter_ac.txt i(vga) i(vda) i(vgb) i(vdb)",
        ".endc",
        ".end",
    ]
    run_ngspice("\n".join(ports) + "\n", "inverter_ac", folder, ["inverter_ac.txt"])
    (y11, y21, y12, y22), omega = two_port(read_ngspice_table(folder / "inverter_ac.txt", columns=12),
                                           AC_FREQUENCY)
    gm, gds = y21.real, y22.real
    cgg, cdd, cgd = y11.imag / omega, y22.imag / omega, -y12.imag / omega
    if gm <= 0 or gds <= 0 or cgg <= 0 or cdd <= 0:
        raise SimulationError(f"inverter two-port not plausible: gm {gm:.3g}, gds {gds:.3g}, "
                              f"cgg {cgg:.3g}, cdd {cdd:.3g}")
    return {
        "corner": corner, "wn": wn, "wp": wp, "l": length, "vdd": vdd,
        "vm": vm, "id": supply_current, "power": vdd * supply_current,
        "gm": gm, "gds": gds, "av": gm / gds, "ro": 1 / gds,
        "cgg": cgg, "cdd": cdd, "cgd": cgd,
        "ci": cgg - cgd, "co": cdd - cgd, "cm": cgd,
        "sid": sid, "sfl": sfl,
    }


def trip_points(corner, ratios, length, wn=2e-6, folder=None):
    # one diode-connected inverter per PMOS/NMOS width ratio
    header = corner_header(corner)
    vdd = CORNERS[corner]["vdd"]
    lines = ["inverter trip point against width ratio", header, "vdd vdd 0 {vdd}"]
    for k, ratio in enumerate(ratios):
        lines.append(mos_line(f"n{k}", f"io{k}", f"io{k}", "0", "0", "n", wn, length))
        lines.append(mos_line(f"p{k}", f"io{k}", f"io{k}", "vdd", "vdd", "p", ratio * wn, length))
    nodes = " ".join(f"v(io{k})" for k in range(len(ratios)))
    lines += [".control", f"save {nodes}", f"dc vdd {vdd:g} {vdd:g} 0.1",
              f"wrdata trip_points.txt {nodes}", ".endc", ".end"]
    folder = run_ngspice("\n".join(lines) + "\n", "trip_points", folder, ["trip_points.txt"])
    row = read_ngspice_table(folder / "trip_points.txt", columns=2 * len(ratios))[0]
    return np.array(row[1::2])


def ratio_for_trip_point(corner, length, target=0.5, folder=None):
    ratios = np.array([0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0])
    levels = trip_points(corner, ratios, length, folder=folder) / CORNERS[corner]["vdd"]
    if not levels[0] <= target <= levels[-1]:
        raise SimulationError(f"trip point {target:.2f} VDD is outside {levels[0]:.2f} to {levels[-1]:.2f} VDD")
    return float(np.exp(np.interp(target, levels, np.log(ratios))))


# SINGLE DEVICES
def devices_against_length(corner, kind, lengths, width=2e-6, vgs=None, vds=None, folder=None):
    vdd = CORNERS[corner]["vdd"]
    vgs = vdd / 2 if vgs is None else vgs
    vds = vdd / 2 if vds is None else vds
    header = corner_header(corner)
    lines = [f"{kind}mos two-port against length", header, "vdd vdd 0 {vdd}"]
    if kind == "n":
        gate, drain, source = vgs, vds, "0"
    else:
        gate, drain, source = vdd - vgs, vdd - vds, "vdd"
    currents = []
    for k, length in enumerate(lengths):
        lines += [f"vga{k} ga{k} 0 dc {gate:.9g} ac 1", f"vda{k} da{k} 0 dc {drain:.9g}",
                  f"vgb{k} gb{k} 0 dc {gate:.9g}", f"vdb{k} db{k} 0 dc {drain:.9g} ac 1",
                  mos_line(f"a{k}", f"da{k}", f"ga{k}", source, source, kind, width, length),
                  mos_line(f"b{k}", f"db{k}", f"gb{k}", source, source, kind, width, length)]
        currents += [f"i(vga{k})", f"i(vda{k})", f"i(vgb{k})", f"i(vdb{k})"]
    ids = " ".join(device_vector(f"a{k}", kind, "ids") for k in range(len(lengths)))
    lines += [".control", f"save {ids} {' '.join(currents)}", f"dc vdd {vdd:g} {vdd:g} 0.1",
              f"wrdata length_op.txt {ids}",
              f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", f"wrdata length_ac.txt {' '.join(currents)}",
              ".endc", ".end"]
    folder = run_ngspice("\n".join(lines) + "\n", f"length_{kind}", folder, ["length_op.txt", "length_ac.txt"])
    drain_currents = np.abs(read_ngspice_table(folder / "length_op.txt", columns=2 * len(lengths))[0][1::2])
    table = read_ngspice_table(folder / "length_ac.txt", columns=12 * len(lengths))
    results = []
    for k, length in enumerate(lengths):
        (y11, y21, y12, y22), omega = two_port(table[:, 12 * k:12 * (k + 1)], AC_FREQUENCY)
        gm, gds, cgg = abs(y21.real), y22.real, y11.imag / omega
        if drain_currents[k] <= 0 or gm <= 0 or cgg <= 0:
            raise SimulationError(f"{kind}mos at l={length:g}: no plausible operating point")
        results.append({"l": length, "w": width, "id": drain_currents[k], "gm": gm, "gds": gds,
                        "gm_id": gm / drain_currents[k], "cgg": cgg, "ft": gm / (2 * math.pi * cgg),
                        "av": gm / gds})
    return results


@memoised
def gate_sweep(corner, kind, width, length, vds, vgs_stop=None, step=0.005, folder=None):
    vdd = CORNERS[corner]["vdd"]
    vgs_stop = vdd if vgs_stop is None else vgs_stop
    header = corner_header(corner)
    if kind == "n":
        body = ["vg g 0 0", f"vd d 0 {vds:.9g}", mos_line("m1", "d", "g", "0", "0", "n", width, length)]
        sweep = f"dc vg 0 {vgs_stop:.9g} {step:g}"
    else:
        body = ["vdd vdd 0 {vdd}", "vg vdd g 0", f"vd vdd d {vds:.9g}",
                mos_line("m1", "d", "g", "vdd", "vdd", "p", width, length)]
        sweep = f"dc vg 0 {vgs_stop:.9g} {step:g}"
    vectors = " ".join(device_vector("m1", kind, parameter) for parameter in ("ids", "gm", "gds", "sid", "sfl"))
    lines = [f"{kind}mos gate sweep", header] + body + [
        ".control", f"save {vectors}", sweep, f"wrdata gate_sweep.txt {vectors}", ".endc", ".end"]
    folder = run_ngspice("\n".join(lines) + "\n", f"gate_sweep_{kind}", folder, ["gate_sweep.txt"])
    table = read_ngspice_table(folder / "gate_sweep.txt", columns=10)
    result = {"vgs": table[:, 0], "id": np.abs(table[:, 1]), "gm": np.abs(table[:, 3]),
              "gds": np.abs(table[:, 5]), "sid": table[:, 7], "sfl": table[:, 9]}
    if not np.all(np.isfinite(table)) or result["id"][-1] <= 0:
        raise SimulationError(f"{kind}mos gate sweep at {corner} gave no current")
    return result


@memoised
def mos_capacitances(corner, kind, width, length, vds, vgs_values, folder=None):
    """Cgg, Cgd and Cdd from a two-port at each gate voltage, source and bulk on the rail."""
    vdd = CORNERS[corner]["vdd"]
    header = corner_header(corner)
    lines = [f"{kind}mos two-port against gate voltage", header, "vdd vdd 0 {vdd}"]
    currents = []
    for k, vgs in enumerate(vgs_values):
        if kind == "n":
            gate, drain, source = vgs, vds, "0"
        else:
            gate, drain, source = vdd - vgs, vdd - vds, "vdd"
        lines += [f"vga{k} ga{k} 0 dc {gate:.9g} ac 1", f"vda{k} da{k} 0 dc {drain:.9g}",
                  f"vgb{k} gb{k} 0 dc {gate:.9g}", f"vdb{k} db{k} 0 dc {drain:.9g} ac 1",
                  mos_line(f"a{k}", f"da{k}", f"ga{k}", source, source, kind, width, length),
                  mos_line(f"b{k}", f"db{k}", f"gb{k}", source, source, kind, width, length)]
        currents += [f"i(vga{k})", f"i(vda{k})", f"i(vgb{k})", f"i(vdb{k})"]
    lines += [".control", f"save {' '.join(currents)}", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              f"wrdata caps_ac.txt {' '.join(currents)}", ".endc", ".end"]
    folder = run_ngspice("\n".join(lines) + "\n", f"caps_{kind}", folder, ["caps_ac.txt"])
    table = read_ngspice_table(folder / "caps_ac.txt", columns=12 * len(vgs_values))
    result = {"vgs": np.array(vgs_values, dtype=float), "cgg": [], "cgd": [], "cdd": []}
    for k in range(len(vgs_values)):
        (y11, y21, y12, y22), omega = two_port(table[:, 12 * k:12 * (k + 1)], AC_FREQUENCY)
        result["cgg"].append(y11.imag / omega)
        result["cgd"].append(-y12.imag / omega)
        result["cdd"].append(y22.imag / omega)
    for key in ("cgg", "cgd", "cdd"):
        result[key] = np.array(result[key])
        if not np.all(result[key] > 0):
            raise SimulationError(f"{kind}mos two-port at {corner} gave a {key} that is not positive")
    return result


# SOURCE FOLLOWER
@memoised
def follower(corner, width, length, current, load, vin, finger_width=5e-6, folder=None):
    """NMOS follower with an ideal sink: gain, -3 dB frequency and input capacitance."""
    vdd = CORNERS[corner]["vdd"]
    vectors = " ".join(device_vector("m1", "n", parameter) for parameter in ("ids", "gm", "sid"))
    lines = [
        "source follower into its load",
        corner_header(corner),
        "vdd vdd 0 {vdd}",
        f"vin g 0 dc {vin:.9g} ac 1",
        mos_line("m1", "vdd", "g", "out", "0", "n", width, length, finger_width),
        f"isink out 0 dc {current:.9g}",
        f"cload out 0 {load:.9g}",
        ".control",
        f"save v(out) i(vin) {vectors}",
        f"dc vin {vin:.9g} {vin:.9g} 0.1",
        f"wrdata follower_op.txt v(out) {vectors}",
        "ac dec 50 1e6 1e11",
        "wrdata follower_ac.txt v(out) i(vin)",
        ".endc",
        ".end",
    ]
    folder = run_ngspice("\n".join(lines) + "\n", "follower", folder, ["follower_op.txt", "follower_ac.txt"])
    row = read_ngspice_table(folder / "follower_op.txt", columns=8)[0]
    level, gm, sid = row[1], row[5], row[7]
    table = read_ngspice_table(folder / "follower_ac.txt", columns=6)
    f = table[:, 0]
    h = table[:, 1] + 1j * table[:, 2]
    admittance = -(table[:, 4] + 1j * table[:, 5])
    k = int(np.argmin(np.abs(f - AC_FREQUENCY)))
    gain = abs(h[0])
    if not 0.05 < level < vin or not 0.3 < gain < 1.0 or gm <= 0:
        raise SimulationError(f"follower at {corner} not plausible: output {level:.3f} V, gain {gain:.3f}")
    return {"corner": corner, "w": width, "l": length, "id": current, "level": level, "gm": gm, "sid": sid,
            "gain": gain, "f3db": bandwidth_3db(f, h), "cin": admittance[k].imag / (2 * math.pi * f[k])}

# RSIL
@memoised
def rsil(corner, width, length, folder=None):
    header = corner_header(corner)
    vdd = CORNERS[corner]["vdd"]
    lines = ["rsil two-port", header, "vdd vdd 0 {vdd}",
             f"va a 0 dc {vdd / 2:.6g} ac 1", f"vb b 0 dc {vdd / 2:.6g}",
             f"xr a b 0 rsil w={width:.6g} l={length:.6g}",
             ".control", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", "wrdata rsil_ac.txt i(va) i(vb)",
             ".endc", ".end"]
    folder = run_ngspice("\n".join(lines) + "\n", "rsil_ac", folder, ["rsil_ac.txt"])
    (y11, y21), omega = two_port(read_ngspice_table(folder / "rsil_ac.txt", columns=6), AC_FREQUENCY)
    resistance = -1 / y21.real
    if not resistance > 0:
        raise SimulationError(f"rsil two-port gave {resistance:.3g} ohm")
    return {"r": resistance, "c_end": (y11 + y21).imag / omega, "w": width, "l": length}


def rsil_sheet(corner, width=1e-6, folder=None):
    short = rsil(corner, width, 10e-6, folder=folder)["r"]
    long = rsil(corner, width, 50e-6, folder=folder)["r"]
    return (long - short) / (40e-6 / (width + 0.01e-6))

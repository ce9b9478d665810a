import bisect
import math
import re
import sys
from pathlib import Path

from model import devices
from model.bench import channel_lines
from model.measure import bandwidth_3db, read_ngspice_table

ROOT = Path(__file__).resolve().parents[1]
TRIM_INCLUDE = ROOT / "benches/trim.inc"

# TARGET
# |v(tm)| / |i_in| at 10 MHz of code 0 at 27 C and 1.2 V on tt MOS with rsh_rsil = 6.02, from this
# bench's search deck on the schematic (959.5 ohm), rounded to the ohm. The inverter's finite
# gain puts it below the Rf of about 1,029 ohm.
TARGET_OHM = 959.0

# CONDITIONS
CODES = range(8)
RSH_RANGE = (6.02, 7.98)           # bcs to wcs of the kit's cornerRES.lib
SEARCH = {"temp": 27.0, "vdd": 1.2}
BAND_TOP = {"temp": 85.0, "vdd": 1.08}
REFERENCE = 10e6
LIGHT = 10e-6


# TRIM TABLE
def read_thresholds(path=TRIM_INCLUDE):
    """The rsh_rsil thresholds of the trim_code expression, which must run 0, 1, ... in order and
    end in the highest code as its default."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: trim include not found")
    text = path.read_text(errors="replace")
    match = re.search(r"^\.param\s+trim_code\s*=\s*\{(.*)\}\s*$", text, re.M | re.I)
    if not match:
        raise ValueError(f"{path}: no .param trim_code = {{...}} line")
    body = match.group(1).strip()
    pattern = r"rsh_rsil\s*<\s*(\S+?)\s*\?\s*(\d+)\s*:"
    pairs = re.findall(pattern, body)
    rest = re.sub(pattern, "", body).strip()
    if not pairs or not rest.isdigit():
        raise ValueError(f"{path}: trim_code is not a chain of rsh_rsil < X ? CODE ending in a code")
    thresholds = []
    for k, (value, code) in enumerate(pairs):
        try:
            threshold = float(value)
        except ValueError:
            raise ValueError(f"{path}: threshold {value!r} is not a number") from None
        if int(code) != k or not math.isfinite(threshold):
            raise ValueError(f"{path}: step {k} of trim_code gives code {code} at {value}")
        if thresholds and threshold <= thresholds[-1]:
            raise ValueError(f"{path}: thresholds do not rise at {value}")
        thresholds.append(threshold)
    if int(rest) != len(thresholds):
        raise ValueError(f"{path}: the last code is {rest}, expected {len(thresholds)}")
    return thresholds


def code_for(rsh, thresholds):
    return bisect.bisect_right(thresholds, rsh)


def boundary_margin_pct(rsh, thresholds):
    return min(100 * abs(rsh - threshold) / threshold for threshold in thresholds)


def band_tops(thresholds, low=RSH_RANGE[0], high=RSH_RANGE[1]):
    """Top of each code's rsh_rsil band within the kit's range, for the codes whose band is not
    empty there."""
    edges = [-math.inf] + list(thresholds) + [math.inf]
    tops = {}
    for code in range(len(thresholds) + 1):
        bottom, top = max(edges[code], low), min(edges[code + 1], high)
        if bottom < top:
            tops[code] = top
    return tops


# SEARCH
def nearest_code(values, target):
    """The code whose value lies nearest the target; the lower code on a tie."""
    if not values:
        raise ValueError("no codes to choose from")
    return min(sorted(values), key=lambda code: abs(values[code] - target))


def residual_pct(value, target):
    return 100 * (value - target) / target


# DECK
def run_lines(name, code, rsh=None, temp=None, vdd=None):
    """Control lines that set up one run and print what it ran at. Only a new sheet resistance
    needs a reset, which brings back the deck's .temp and sources, so the supply, the trim pins and
    the temperature are set after it. Without a reset each operating point starts from the last."""
    supply = SEARCH["vdd"] if vdd is None else vdd
    lines = []
    if rsh is not None:
        lines += [f"alterparam rsh_rsil = {rsh:.6g}", "reset"]
    if temp is not None:
        lines.append(f"option temp = {temp:g}")
    lines.append(f"alter vdd dc = {supply:.6g}")
    for bit in range(3):
        lines.append(f"alter vtrim{bit} dc = {supply * (code >> bit & 1):.6g}")
    lines += [
        "op",
        "let sensed_temp = v(sense_temp)",
        "let sensed_vdd = v(vdd)",
        "let sensed_rsh = v(sense_rsh)",
        "let sensed_code = v(trim0) / v(vdd) + 2 * v(trim1) / v(vdd) + 4 * v(trim2) / v(vdd)",
        f'echo "sensed {name} $&sensed_temp $&sensed_vdd $&sensed_rsh $&sensed_code"',
    ]
    return lines


def deck(header, netlist, tops, match=False, seed=False, nodesets=()):
    fixture = (ROOT / "benches/fixture.sp").read_text()
    control = []
    if seed:
        control = ["op", f"print all > {SEED}"]
        tops = {}
    elif match:
        # Main against dummy in the dark, with both loops held by CHOLD: the same voltage step on
        # each sink's gate gives each TIA the same current step
        for code in CODES:
            control += run_lines(f"match_{code}", code)
            control += ["alter vlinkm acmag = 1", f"ac lin 1 {REFERENCE:g} {REFERENCE:g}",
                        f"wrdata match_main_{code}.txt v(tm)", "alter vlinkm acmag = 0",
                        "alter vnbs acmag = 1", f"ac lin 1 {REFERENCE:g} {REFERENCE:g}",
                        f"wrdata match_dummy_{code}.txt v(xcore.td)", "alter vnbs acmag = 0"]
        tops = {}

    # search at 27 C and 1.2 V on the corner's rsh_rsil
    for code in CODES if not (match or seed) else ():
        control += run_lines(f"search_{code}", code)
        control += [f"ac lin 1 {REFERENCE:g} {REFERENCE:g}", f"wrdata search_{code}.txt v(tm)"]

    # band tops at 85 C and 1.08 V
    for code, top in tops.items():
        control += run_lines(f"top_{code}", code, rsh=top, **BAND_TOP)
        control += [f"ac dec 40 {REFERENCE:g} 1e10", f"wrdata top_{code}.txt v(outp) v(outn)"]

    return "\n".join([
        "SUMRIX feedback trim search and band tops",
        f".include {header}",
        f".include {netlist}",
        f".temp {SEARCH['temp']:g}",
        f".param vdd={SEARCH['vdd']:g}",
        fixture,
        "VDD vdd 0 {vdd}",
        f"IPH 0 in dc {0 if match else LIGHT:g} ac {0 if match else 1}",
        "XPD in photodiode_pad",
        *(dummy_gate_opened(channel_lines()) if match else channel_lines()),
        "XLP outp la_load",
        "XLN outn la_load",
        "",
        "* LOOPS CLOSED",
        "* channel_lines brings the three OTA outputs out for the model's loop openings",
        "VLINKM ctlm ctlm_drv dc 0 ac 0",
        *(MATCH_LINES if match else []),
        "VLINKT ctlt ctlt_drv 0",
        "VLINKF ctlf ctlf_drv 0",
        "",
        "* TRIM PINS",
        "VTRIM0 trim0 0 0",
        "VTRIM1 trim1 0 0",
        "VTRIM2 trim2 0 0",
        "",
        "* MODE PINS: the slice enabled, in high gain",
        "EEN en 0 vdd 0 1",
        "VLG lg 0 0",
        "",
        "* SENSES",
        "BTEMP sense_temp 0 v=temper",
        "VRSH sense_rsh 0 {rsh_rsil}",
        "",
        *nodesets,
        ".control",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def dummy_gate_opened(lines):
    """The top level with the bias cell's nbs output renamed nbs_drv, so that a source between the
    two drives the dummy sink's gate as VLINKM drives the main sink's."""
    opened = []
    for line in lines:
        fields = line.split()
        if fields[0].upper() == "XBIAS":
            if fields.count("nbs") != 1:
                raise ValueError("XBIAS does not drive nbs")
            fields[fields.index("nbs")] = "nbs_drv"
            line = " ".join(fields)
        opened.append(line)
    if opened == list(lines):
        raise ValueError("spice/sumrix.sp has no XBIAS")
    return opened


def outputs(tops):
    return [f"search_{code}.txt" for code in CODES] + [f"top_{code}.txt" for code in tops]


SEED = "seed_op.txt"


MATCH_LINES = [
    "VNBS nbs nbs_drv dc 0 ac 0",
    "* 1 F, so that the loops hold both sink gates and the drop",
    "CHOLDM ctlm_drv 0 1",
    "CHOLDT ctlt_drv 0 1",
    "CHOLDN nbs_drv 0 1",
]
MATCH_OUTPUTS = [f"match_{side}_{code}.txt" for code in CODES for side in ("main", "dummy")]


def match_pct(main, dummy):
    """Largest difference of the dummy TIA's response from the main one's over the codes, in
    percent of the main one's."""
    if set(main) != set(dummy) or not main:
        raise ValueError("main and dummy were not run at the same codes")
    return max(100 * abs(dummy[code] - main[code]) / main[code] for code in main)


# READERS
def sensed(log, name):
    found = re.findall(rf"^sensed {name} (\S+) (\S+) (\S+) (\S+)$", log, re.M)
    if len(found) != 1:
        raise ValueError(f"the trim deck printed the conditions of {name} {len(found)} times")
    values = [float(value) for value in found[0]]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{name}: conditions are not finite")
    return dict(zip(("temp", "vdd", "rsh", "code"), values))


def check_conditions(name, got, code, temp, vdd, rsh=None):
    wanted = {"temp": temp, "vdd": vdd, "code": code}
    if rsh is not None:
        wanted["rsh"] = rsh
    for key, value in wanted.items():
        if abs(got[key] - value) > 1e-6 * max(1.0, abs(value)):
            raise ValueError(f"{name} ran at {key} {got[key]:g}, not {value:g}")


def complex_columns(path, count):
    table = read_ngspice_table(path, columns=3 * count)
    return table[:, 0], [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]


def evaluate(folder, tops, thresholds):
    log = (folder / "trim.log").read_text(errors="replace")
    match_log = (folder / "match.log").read_text(errors="replace")
    figures = {}

    # search
    transimpedance = {}
    corner_rsh = None
    for code in CODES:
        name = f"search_{code}"
        got = sensed(log, name)
        check_conditions(name, got, code, **SEARCH)
        if corner_rsh is None:
            corner_rsh = got["rsh"]
        elif got["rsh"] != corner_rsh:
            raise ValueError(f"{name} ran at rsh_rsil {got['rsh']:g}, the corner's is {corner_rsh:g}")
        f, (v_tm,) = complex_columns(folder / f"{name}.txt", 1)
        if len(f) != 1 or abs(f[0] - REFERENCE) > 1e-6 * REFERENCE:
            raise ValueError(f"{name}.txt holds no single point at {REFERENCE:g} Hz")
        transimpedance[code] = abs(v_tm[0])
    if not RSH_RANGE[0] - 1e-9 <= corner_rsh <= RSH_RANGE[1] + 1e-9:
        raise ValueError(f"the corner's rsh_rsil {corner_rsh:g} is outside the kit's range")

    code = nearest_code(transimpedance, TARGET_OHM)
    include_code = code_for(corner_rsh, thresholds)
    figures["code"] = code
    figures["include_code"] = include_code
    figures["code_match"] = int(code == include_code)
    figures["residual_pct"] = residual_pct(transimpedance[code], TARGET_OHM)
    figures["boundary_margin_pct"] = boundary_margin_pct(corner_rsh, thresholds)
    figures["rsh_rsil"] = corner_rsh
    for each, value in transimpedance.items():
        figures[f"zt_ohm_{each}"] = value

    # main against dummy
    main, dummy = {}, {}
    for each in CODES:
        name = f"match_{each}"
        check_conditions(name, sensed(match_log, name), each, **SEARCH)
        for side, store in (("main", main), ("dummy", dummy)):
            f, (v,) = complex_columns(folder / f"match_{side}_{each}.txt", 1)
            if len(f) != 1 or abs(f[0] - REFERENCE) > 1e-6 * REFERENCE:
                raise ValueError(f"match_{side}_{each}.txt holds no single point at {REFERENCE:g} Hz")
            store[each] = abs(v[0])
    figures["match_pct"] = match_pct(main, dummy)

    # band tops
    bandwidths = {}
    for each, top in tops.items():
        name = f"top_{each}"
        check_conditions(name, sensed(log, name), each, rsh=top, **BAND_TOP)
        f, (v_outp, v_outn) = complex_columns(folder / f"{name}.txt", 2)
        keep = f >= REFERENCE * (1 - 1e-9)
        bandwidths[each] = bandwidth_3db(f[keep], (v_outp - v_outn)[keep]) / 1e9
        figures[f"band_top_bw_ghz_{each}"] = bandwidths[each]
    figures["worst_band_top_bw_ghz"] = min(bandwidths.values())
    return figures


# RUN
def run(header, netlist, folder):
    thresholds = read_thresholds()
    tops = band_tops(thresholds)
    # A first Newton step can meet a singular matrix at vref, as in the model bench; gmin
    # stepping then converges, and a failure of that still stops the run
    devices.run_ngspice(deck(header, netlist, tops, seed=True), "seed", folder, [SEED], allowed=("singular matrix",))
    nodesets = devices.nodesets_from(folder / SEED)
    devices.run_ngspice(deck(header, netlist, tops, nodesets=nodesets), "trim", folder, outputs(tops),
                        allowed=("singular matrix",))
    devices.run_ngspice(deck(header, netlist, tops, match=True, nodesets=nodesets), "match", folder,
                        MATCH_OUTPUTS, allowed=("singular matrix",))
    return evaluate(folder, tops, thresholds)


def main():
    return devices.command_bench("trim", run)


if __name__ == "__main__":
    sys.exit(main())

"""Dynamic range of the overload rows: the band of PRBS7 inputs over which each mode meets them.

Usage: python3 -m model.dynamic_range [--corners ...] [--modes 0 1] [--jobs 3]
"""
import argparse
import datetime
import math
import shutil
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/sumrix.toml")
BENCH = "overload"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_bcs_cold"]
MODES = {"0": "high gain", "1": "low gain"}
LOWEST = 20e-6
HIGHEST = 2e-3
ANCHORS = {"0": 100e-6, "1": 1e-3}   # the inputs of the CI rows, where each mode is met
PER_DECADE = 6
CURVE_CORNER = "tt"
RUNS = Path("build/dynamic_range")
DOC = Path("doc/dynamic_range.rst")
PNG = Path("doc/dynamic_range.png")
MINUTES = 30             # one run takes one to two minutes


class RangeError(ValueError):
    pass


# GRID
def grid(lowest=LOWEST, highest=HIGHEST, per_decade=PER_DECADE):
    """Amplitudes from lowest to highest, per_decade to a decade, at three significant digits."""
    if not 0 < lowest < highest or per_decade < 1:
        raise RangeError("the grid needs 0 < lowest < highest and a step")
    steps = math.log10(highest / lowest) * per_decade
    count = int(round(steps))
    if abs(steps - count) > 1e-6:
        raise RangeError("highest must lie a whole number of steps above lowest")
    return [float("%.3g" % (lowest * 10 ** (k / per_decade))) for k in range(count + 1)]


def spice_value(amplitude):
    """An amplitude as ngspice reads it, in uA below 1 mA and in mA from there."""
    if amplitude >= 1e-3:
        return "%gm" % float("%.3g" % (amplitude * 1e3))
    return "%gu" % float("%.3g" % (amplitude * 1e6))


def microamps(amplitude):
    return "%g" % float("%.3g" % (amplitude * 1e6))


# ROWS
def row_limits(config, mode):
    """Bounds of the rows on the overload bench that hold in the mode, by figure."""
    with open(config, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    limits = {}
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        levels = [str(level) for level in row.get("at", {}).get("lg", ["0"])]
        if bench != BENCH or mode not in levels:
            continue
        low, high = limits.get(figure, (-math.inf, math.inf))
        limits[figure] = (max(low, row.get("min", -math.inf)), min(high, row.get("max", math.inf)))
    if not limits:
        raise RangeError("%s has no %s row with lg = %s" % (config, BENCH, mode))
    return limits


def read_figures(text):
    """Figures printed as 'name = number'; a line of that form that does not parse is an error."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or not name.isidentifier():
            continue
        try:
            number = float(value)
        except ValueError:
            raise RangeError("unparsed figure line %r" % line) from None
        if not math.isfinite(number):
            raise RangeError("figure %s is not finite" % name)
        figures[name] = number
    return figures


def judge(figures, limits):
    """(met, reasons): every bounded figure present and within its bounds."""
    reasons = []
    for name, (low, high) in sorted(limits.items()):
        if name not in figures:
            reasons.append("no %s" % name)
        elif not low <= figures[name] <= high:
            reasons.append("%s %g" % (name, figures[name]))
    return not reasons, reasons


# RUNS
@dataclass
class Point:
    mode: str
    corner: str
    amplitude: float
    command: list
    figures: dict = field(default_factory=dict)
    met: bool = False
    note: str = ""


class Runner:
    """Runs the overload bench once for each mode, corner and amplitude, and keeps the answers."""

    def __init__(self, config, runs, limits, simulate=None):
        self.config = config
        self.runs = Path(runs)
        self.limits = limits
        self.simulate = simulate or self._signoff
        self.points = {}
        self.lock = threading.Lock()
        self.busy = {}

    def command(self, mode, corner, amplitude):
        folder = self.runs / ("lg%s_%s_%s" % (mode, corner, spice_value(amplitude)))
        return ["signoff", "sim", str(self.config), BENCH, "--corner", corner, "--samples", "0",
                "--at", "ipp=" + spice_value(amplitude), "--at", "lg=" + mode,
                "--out", str(folder)]

    def _signoff(self, command):
        folder = Path(command[command.index("--out") + 1])
        shutil.rmtree(ROOT / folder, ignore_errors=True)
        completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                   timeout=MINUTES * 60)
        logs = sorted((ROOT / folder).glob("spec/%s/*/post.log" % BENCH))
        text = logs[0].read_text(errors="replace") if len(logs) == 1 else ""
        problem = ""
        if len(logs) != 1:
            problem = "the run left %d post logs" % len(logs)
        elif completed.returncode != 0 and "SIGNOFF ERROR" in completed.stdout + completed.stderr:
            problem = "signoff refused the run"
        return text, problem

    def __call__(self, mode, corner, amplitude):
        key = (mode, corner, amplitude)
        with self.lock:
            if key in self.points:
                return self.points[key]
            event = self.busy.get(key)
            if event is None:
                self.busy[key] = threading.Event()
        if event is not None:
            event.wait()
            return self.points[key]

        point = Point(mode, corner, amplitude, self.command(mode, corner, amplitude))
        try:
            text, problem = self.simulate(point.command)
            point.figures = read_figures(text)
            point.met, reasons = judge(point.figures, self.limits[mode])
            if problem:
                point.met = False
                reasons.insert(0, problem)
            point.note = ", ".join(reasons)
        except (RangeError, OSError, subprocess.SubprocessError) as error:
            point.met, point.note = False, str(error)
        with self.lock:
            self.points[key] = point
            self.busy.pop(key).set()
        print("%s %s %s: %s" % (MODES[mode], corner, spice_value(amplitude),
                                "met" if point.met else "not met (%s)" % point.note), flush=True)
        return point


def anchor_index(amplitudes, amplitude):
    """Index of the grid point nearest amplitude on a log scale."""
    return min(range(len(amplitudes)), key=lambda k: abs(math.log(amplitudes[k] / amplitude)))


def bisect_edge(test, amplitudes, met, failed):
    """Index of the last met amplitude on the way from index met, which test meets, towards
    index failed, which it does not."""
    while abs(failed - met) > 1:
        middle = (met + failed) // 2
        if test(amplitudes[middle]):
            met = middle
        else:
            failed = middle
    return met


def search(test, amplitudes, anchor):
    """(lowest, largest) indices of the band of met amplitudes around the anchor, by bisection
    up and down from it, or None when the anchor itself fails.

    Bisection assumes one band: below it the eye is too small, above it the input overloads.
    """
    if not test(amplitudes[anchor]):
        return None
    top = len(amplitudes) - 1
    high = top if test(amplitudes[top]) else bisect_edge(test, amplitudes, anchor, top)
    low = 0 if test(amplitudes[0]) else bisect_edge(test, amplitudes, anchor, 0)
    return low, high


def sweep_range(points, amplitudes, anchor):
    """(lowest, largest) indices of the unbroken run of met points around the anchor, or None."""
    if not points[amplitudes[anchor]].met:
        return None
    low = high = anchor
    while low > 0 and points[amplitudes[low - 1]].met:
        low -= 1
    while high < len(amplitudes) - 1 and points[amplitudes[high + 1]].met:
        high += 1
    return low, high


# RECORD
def range_text(band, amplitudes):
    if band is None:
        return "none"
    low, high = band
    lower = microamps(amplitudes[low])
    if low > 0:
        lower += " (fails at %s)" % microamps(amplitudes[low - 1])
    upper = microamps(amplitudes[high])
    if high == len(amplitudes) - 1:
        upper += " or more"
    else:
        upper += " (fails at %s)" % microamps(amplitudes[high + 1])
    return "%s to %s" % (lower, upper)


def table(header, rows):
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(),
             rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def figure_text(point, name, form):
    return form % point.figures[name] if name in point.figures else "none"


def write_doc(path, png, ranges, points, amplitudes, modes, corners, limits, started, finished,
              argv):
    bounds = limits[modes[0]]
    eye_low = bounds.get("eye_mv", (None, None))[0]
    pwd_high = bounds.get("pwd_ui", (None, None))[1]
    lines = [
        "Dynamic range",
        "=============",
        "",
        "This file and %s are written by ``make dynamic-range`` (``model/dynamic_range.py``); "
        "rerun it rather than edit them." % Path(png).name,
        "",
        "We take the dynamic range of a mode as the band of peak-to-peak PRBS7 photocurrents "
        "over which the overload bench (``benches/overload.sp``) meets the overload rows of "
        "``signoff/sumrix.toml``: an inner eye of at least %g mV about 0 V, a mean width of the "
        "isolated ones within %g UI of one unit interval, and an operating point without the "
        "transient fallback. Its top is where the input overloads the channel, and its bottom, "
        "in low gain, where the eye falls under the bar. The amplitudes lie on a grid of %d to a "
        "decade from %s to %s uA pp. At %s every point is run, for the curve, and the range is "
        "the unbroken run of met points around the input of the mode's CI row (%s uA pp in high "
        "gain, %s uA pp in low gain). At the other corners the grid is bisected up and down from "
        "that input, which assumes one band."
        % (eye_low, pwd_high, PER_DECADE, microamps(amplitudes[0]), microamps(amplitudes[-1]),
           CURVE_CORNER, microamps(ANCHORS["0"]), microamps(ANCHORS["1"])),
        "",
        "Results",
        "-------",
        "",
        "Inputs met, in uA pp, with the grid points beyond where the rows fail:",
        "",
    ]
    header = ["Corner"] + [MODES[mode].capitalize() for mode in modes]
    lines += table(header, [[corner] + [range_text(ranges[(mode, corner)], amplitudes)
                                        for mode in modes] for corner in corners])
    lines += [
        "",
        ".. image:: %s" % Path(png).name,
        "",
        "Every run",
        "---------",
        "",
        "A run that failed, or printed no figure, is not met, and its note says why.",
        "",
    ]
    rows = []
    for key in sorted(points, key=lambda key: (key[0], corners.index(key[1]), key[2])):
        point = points[key]
        rows.append([MODES[point.mode], point.corner, microamps(point.amplitude),
                     figure_text(point, "eye_mv", "%.1f"), figure_text(point, "pwd_ui", "%+.3f"),
                     figure_text(point, "op_fallback", "%d"),
                     "met" if point.met else "not met: " + point.note])
    lines += table(["Mode", "Corner", "ipp (uA)", "Eye (mV)", "PWD (UI)", "Op fallback", "Result"],
                   rows)
    skipped = [MODES[mode] for mode in MODES if mode not in modes]
    lines += [
        "",
        "Run",
        "---",
        "",
        "The search ran from %s to %s UTC as ``%s``, %d runs of"
        % (started, finished, " ".join(["python3", "-m", "model.dynamic_range"] + list(argv)),
           len(points)),
        "",
        "::",
        "",
        "    signoff sim signoff/sumrix.toml overload --corner CORNER --samples 0 "
        "--at ipp=AMPLITUDE --at lg=MODE --out %s/lgMODE_CORNER_AMPLITUDE" % RUNS,
        "",
        "at the corners %s." % ", ".join(corners),
    ]
    if skipped:
        lines += ["", "The %s mode was not run." % " and ".join(skipped)]
    Path(path).write_text("\n".join(lines) + "\n")


def plot(path, points, amplitudes, modes, limits):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (eye_axis, pwd_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    styles = {"0": ("tab:blue", "o"), "1": ("tab:orange", "s")}
    for mode in modes:
        curve = [points[(mode, CURVE_CORNER, amplitude)] for amplitude in amplitudes
                 if (mode, CURVE_CORNER, amplitude) in points]
        colour, marker = styles[mode]
        x = [point.amplitude * 1e6 for point in curve if "eye_mv" in point.figures]
        y = [point.figures["eye_mv"] for point in curve if "eye_mv" in point.figures]
        eye_axis.plot(x, y, color=colour, marker=marker, label=MODES[mode])
        x = [point.amplitude * 1e6 for point in curve if "pwd_ui" in point.figures]
        y = [point.figures["pwd_ui"] for point in curve if "pwd_ui" in point.figures]
        pwd_axis.plot(x, y, color=colour, marker=marker, label=MODES[mode])
    bounds = limits[modes[0]]
    if "eye_mv" in bounds:
        eye_axis.axhline(bounds["eye_mv"][0], color="gray", linestyle="--", linewidth=1)
    if "pwd_ui" in bounds:
        for edge in bounds["pwd_ui"]:
            if math.isfinite(edge):
                pwd_axis.axhline(edge, color="gray", linestyle="--", linewidth=1)
    eye_axis.set_xscale("log")
    eye_axis.set_ylabel("inner eye (mV)")
    pwd_axis.set_ylabel("pulse width distortion (UI)")
    pwd_axis.set_xlabel("input (uA pp), %s" % CURVE_CORNER)
    eye_axis.legend()
    for axis in (eye_axis, pwd_axis):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# MAIN
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--modes", nargs="+", default=list(MODES), choices=list(MODES))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--png", default=str(PNG))
    options = parser.parse_args(argv)
    unknown = [corner for corner in options.corners if corner not in CORNERS]
    if unknown:
        parser.error("unknown corners: %s" % ", ".join(unknown))
    if CURVE_CORNER not in options.corners:
        parser.error("the curve needs the %s corner" % CURVE_CORNER)
    corners = [corner for corner in CORNERS if corner in options.corners]
    modes = [mode for mode in MODES if mode in options.modes]

    amplitudes = grid()
    limits = {mode: row_limits(options.config, mode) for mode in modes}
    runner = Runner(options.config, options.runs, limits)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")

    ranges = {}
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        curve = [pool.submit(runner, mode, CURVE_CORNER, amplitude)
                 for mode in modes for amplitude in amplitudes]
        searches = {(mode, corner): pool.submit(search, lambda amplitude, mode=mode,
                                                corner=corner: runner(mode, corner, amplitude).met,
                                                amplitudes, anchor_index(amplitudes, ANCHORS[mode]))
                    for mode in modes for corner in corners if corner != CURVE_CORNER}
        for job in curve:
            job.result()
        for key, job in searches.items():
            ranges[key] = job.result()
    for mode in modes:
        ranges[(mode, CURVE_CORNER)] = sweep_range(
            {amplitude: runner.points[(mode, CURVE_CORNER, amplitude)] for amplitude in amplitudes},
            amplitudes, anchor_index(amplitudes, ANCHORS[mode]))

    finished = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    plot(options.png, runner.points, amplitudes, modes, limits)
    write_doc(options.doc, options.png, ranges, runner.points, amplitudes, modes, corners, limits,
              started, finished, argv)
    print("wrote %s and %s" % (options.doc, options.png))


if __name__ == "__main__":
    main()

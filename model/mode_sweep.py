"""Loop settling after a mode change at every corner, in both directions, with the pattern running.

Usage: python3 -m model.mode_sweep [--corners ...] [--inputs 20u] [--tafter 20u] [--jobs 3]
"""
import argparse
import datetime
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model.dynamic_range import CORNERS, MINUTES, ROOT, RangeError, read_figures, table

CONFIG = Path("signoff/sumrix.toml")
BENCH = "mode_change"
DIRECTIONS = [("0", "1"), ("1", "0")]
NAMES = {"0": "high gain", "1": "low gain"}
RUNS = Path("build/mode_sweep")
DOC = Path("doc/mode_change.rst")
LIMIT_US = 20


def command(corner, direction, amplitude, after, config=CONFIG, runs=RUNS):
    before, later = direction
    folder = runs / ("lg%s%s_%s_%s_%s" % (before, later, corner, amplitude, after))
    return ["signoff", "sim", str(config), BENCH, "--corner", corner, "--samples", "0",
            "--at", "ipp=" + amplitude, "--at", "lg0=" + before, "--at", "lg1=" + later,
            "--at", "tafter=" + after, "--out", str(folder)]


def simulate(arguments):
    """Figures of one run from its post log, with a note when the run did not finish."""
    folder = ROOT / arguments[arguments.index("--out") + 1]
    shutil.rmtree(folder, ignore_errors=True)
    try:
        subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.SubprocessError as error:
        return {}, str(error)
    logs = sorted(folder.glob("spec/%s/*/post.log" % BENCH))
    if len(logs) != 1:
        return {}, "the run left %d post logs" % len(logs)
    try:
        figures = read_figures(logs[0].read_text(errors="replace"))
    except RangeError as error:
        return {}, str(error)
    return figures, "" if "settle_us" in figures else "no settle_us"


def verdict(figures, note):
    if note:
        return "failed: " + note
    if figures["settle_us"] > LIMIT_US:
        return "not met"
    return "met"


def write_doc(path, results, started, finished, argv):
    lines = [
        "Mode change",
        "===========",
        "",
        "This file is written by ``make mode-change`` (``model/mode_sweep.py``); rerun it rather "
        "than edit it.",
        "",
        "The mode-change bench (``benches/mode_change.sp``) steps lg once while a PRBS7 burst "
        "runs (seven periods, to 0.91 us, then the light holds at its mean) and reads the time "
        "until the offset, drop and output loops are settled again, "
        "each on its mean over one pattern period within the band of the start-up row. The row "
        "mode_change asks for at most %d us. A run reads 1000 us when a loop is still outside its "
        "band half a microsecond before the run ends, so a longer tafter is needed before such a "
        "figure says anything about the limit." % LIMIT_US,
        "",
        "Results",
        "-------",
        "",
        "Settling times in us, and the move of each loop's control over the run in mV:",
        "",
    ]
    rows = []
    for (corner, direction, amplitude, after), (figures, note) in results:
        def value(name, form="%.2f"):
            return form % figures[name] if name in figures else "none"
        rows.append([corner, "%s to %s" % (NAMES[direction[0]], NAMES[direction[1]]), amplitude,
                     after, value("settle_us"), value("offset_settle_us"),
                     value("drop_settle_us"), value("out_settle_us"), value("ctlm_move_mv", "%+.1f"),
                     value("ctlt_move_mv", "%+.1f"), value("ctlf_move_mv", "%+.1f"),
                     verdict(figures, note)])
    lines += table(["Corner", "Step", "ipp", "tafter", "Settle", "Offset", "Drop", "Output",
                    "ctlm", "ctlt", "ctlf", "Result"], rows)
    lines += [
        "",
        "Run",
        "---",
        "",
        "The sweep ran from %s to %s UTC as ``%s``, %d runs of"
        % (started, finished, " ".join(["python3", "-m", "model.mode_sweep"] + list(argv)),
           len(results)),
        "",
        "::",
        "",
        "    signoff sim signoff/sumrix.toml mode_change --corner CORNER --samples 0 --at ipp=INPUT "
        "--at lg0=FROM --at lg1=TO --at tafter=TAFTER --out %s/..." % RUNS,
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--inputs", nargs="+", default=["20u"])
    parser.add_argument("--tafter", default="20u")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--doc", default=str(DOC))
    options = parser.parse_args(argv)

    keys = [(corner, direction, amplitude, options.tafter)
            for corner in CORNERS if corner in options.corners
            for direction in DIRECTIONS for amplitude in options.inputs]
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        jobs = [pool.submit(simulate, command(*key)) for key in keys]
        results = [(key, job.result()) for key, job in zip(keys, jobs)]
    finished = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    write_doc(options.doc, results, started, finished, argv)
    print("wrote %s" % options.doc)


if __name__ == "__main__":
    main()

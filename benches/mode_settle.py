#!/usr/bin/env python3
"""Prints settle_us, the time from the lg step until the offset, drop and output loops are settled
again, from the waveforms that benches/mode_change.sp writes into $SIGNOFF_DIR."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from gen_prbs7 import BIT_TIME, PERIOD  # noqa: E402
from model.measure import read_ngspice_table  # noqa: E402

SIGNALS = ["lg", "pm", "pd", "vref", "outp", "outn", "ctlm", "ctlt", "ctlf"]
OFFSET_BAND = 6e-3       # the start-up bench's bands
DROP_BAND = 10e-3
OUT_BAND = 0.3e-3
HOLD = 0.5e-6            # a loop must stay in its band this long before the run ends
UNSETTLED_US = 1e3


def read_waveforms(path):
    table = read_ngspice_table(path, columns=2 * len(SIGNALS))
    time = table[:, 0]
    if not np.array_equal(table[:, 0::2], np.repeat(time[:, None], len(SIGNALS), axis=1)):
        raise ValueError("%s: the signals are not on one time axis" % path)
    if not np.all(np.diff(time) > 0):
        raise ValueError("%s: time must increase" % path)
    return time, dict(zip(SIGNALS, table[:, 1::2].T))


def window_average(time, value, period):
    """Mean over the period that ends at each sample, from one period after the first sample."""
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    keep = time >= time[0] + period
    end = time[keep]
    return end, (integral[keep] - np.interp(end - period, time, integral)) / period


def switch_time(time, lg):
    if abs(lg[-1] - lg[0]) < 0.5:
        raise ValueError("lg does not change during the run")
    middle = (lg[0] + lg[-1]) / 2
    above = (lg - middle) * np.sign(lg[-1] - lg[0]) > 0
    step = int(np.argmax(above))
    return time[step - 1] + (time[step] - time[step - 1]) * (middle - lg[step - 1]) / (lg[step] - lg[step - 1])


def settle_time(time, error, band, start):
    """Time after start at which error enters band for the last time, or None when it is outside
    the band at the end or enters it less than HOLD before the end."""
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(error) >= band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1 or time[-1] - time[last] < HOLD:
        return None
    return time[last] - start


def measure(time, signals, period=PERIOD * BIT_TIME):
    switch = switch_time(time, signals["lg"])
    if switch < time[0] + period:
        raise ValueError("the run must hold one pattern period before the lg step")

    offset_time, offset = window_average(time, signals["pm"] - signals["pd"], period)
    common = (signals["pm"] + signals["pd"]) / 2 - signals["vref"]
    drop_time, drop = window_average(time, common, period)
    out_time, out = window_average(time, signals["outp"] - signals["outn"], period)
    out_final = out[-1]

    figures = {
        "offset_settle_us": settle_time(offset_time, offset, OFFSET_BAND, switch),
        "drop_settle_us": settle_time(drop_time, drop, DROP_BAND, switch),
        "out_settle_us": settle_time(out_time, out - out_final, OUT_BAND, switch),
    }
    if abs(out_final) >= OUT_BAND:
        figures["out_settle_us"] = None
    unsettled = [name for name, value in figures.items() if value is None]
    figures = {name: UNSETTLED_US if value is None else value * 1e6
               for name, value in figures.items()}
    figures["settle_us"] = max(figures.values())
    figures["out_final_mv"] = out_final * 1e3

    # how far each loop's control moved over the run, one period before the step to the end
    for name in ("ctlm", "ctlt", "ctlf"):
        end, average = window_average(time, signals[name], period)
        before = np.interp(switch, end, average)
        figures[name + "_move_mv"] = (average[-1] - before) * 1e3
    return figures, unsettled


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, signals = read_waveforms(os.path.join(folder, "mode_out.txt"))
        figures, unsettled = measure(time, signals)
    except ValueError as error:
        sys.exit("mode_settle: %s" % error)
    for name in unsettled:
        print("mode_settle: %s is not settled %.1f us before the end of the run"
              % (name.split("_")[0], HOLD * 1e6), file=sys.stderr)
    for name in ("settle_us", "offset_settle_us", "drop_settle_us", "out_settle_us",
                 "out_final_mv", "ctlm_move_mv", "ctlt_move_mv", "ctlf_move_mv"):
        print("%s = %.4f" % (name, figures[name]))


if __name__ == "__main__":
    main()

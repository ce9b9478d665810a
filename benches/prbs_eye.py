#!/usr/bin/env python3
"""Prints eye_mv from the waveform that benches/prbs.sp writes into $SIGNOFF_DIR.

With --distortion it also prints pwd_ui, the mean width of the isolated ones less one unit
interval (signed, in UI), and fails when one of them has no crossing.
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from gen_prbs7 import BIT_TIME, LEAD, PERIOD, REPEATS, prbs7  # noqa: E402
from model.eye import eye_height, pulse_width_distortion  # noqa: E402
from model.measure import read_ngspice_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("waveform", nargs="?", default="prbs_out.txt")
    parser.add_argument("--skip", type=int, default=PERIOD, help="bits left out at the start")
    parser.add_argument("--bits", type=int, default=PERIOD * REPEATS, help="bits in the run")
    parser.add_argument("--distortion", action="store_true")
    options = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_ngspice_table(os.path.join(folder, options.waveform), columns=2)
    time, value = table[:, 0], table[:, 1]
    bits = prbs7(options.bits)

    # Bits before skip are left out, and the limiting amplifier decides at 0 V differential
    height, phase = eye_height(time, value, bits, BIT_TIME, LEAD, skip_bits=options.skip,
                               threshold=0.0)
    print("eye_mv = %.4f" % (height * 1e3))
    print("eye_phase_ps = %.1f" % (phase * 1e12))

    if options.distortion:
        sys.stdout.flush()
        try:
            mean, widths = pulse_width_distortion(time, value, bits, BIT_TIME, LEAD,
                                                  options.skip, phase)
        except ValueError as error:
            sys.exit("prbs_eye: %s" % error)
        print("pwd_ui = %.4f" % mean)
        print("pwd_spread_ui = %.4f" % (widths.max() - widths.min()))


if __name__ == "__main__":
    main()

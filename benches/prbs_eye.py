#!/usr/bin/env python3
"""Prints eye_mv from the waveform that benches/prbs.sp writes into $SIGNOFF_DIR."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from gen_prbs7 import BIT_TIME, LEAD, REPEATS, prbs7  # noqa: E402
from model.eye import eye_height  # noqa: E402
from model.measure import read_ngspice_table  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_ngspice_table(os.path.join(folder, "prbs_out.txt"), columns=2)
    time, value = table[:, 0], table[:, 1]
    bits = prbs7(127) * REPEATS

    # The first repeat is left out, and the limiting amplifier decides at 0 V differential
    height, phase = eye_height(time, value, bits, BIT_TIME, LEAD, skip_bits=127, threshold=0.0)
    print("eye_mv = %.4f" % (height * 1e3))
    print("eye_phase_ps = %.1f" % (phase * 1e12))


if __name__ == "__main__":
    main()

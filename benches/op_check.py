#!/usr/bin/env python3
"""Prints op_fallback = 1 when the deck's operating point fell back to a transient one."""
import os
import sys


def main():
    log = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(log, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        sys.exit("op_check: cannot read %s: %s" % (log, error))
    if "No. of Data Rows" not in text and "Doing analysis" not in text:
        sys.exit("op_check: %s holds no simulation" % log)
    print("op_fallback = %d" % (1 if "transient op" in text.lower() else 0))


if __name__ == "__main__":
    main()

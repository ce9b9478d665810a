#!/usr/bin/env python3
"""Prints the input-referred noise of each block from the noise bench's device totals.

Reads noise_contributions.txt in $SIGNOFF_DIR (ngspice 'print all' of the noise2 plot) and adds
the device totals of each block in quadrature.
"""
import math
import os
import re
import sys

# Device paths below xdut, first match wins
GROUPS = [
    ("rf", r"^xcore\.xt[md]\.xrf\."),
    ("inverters", r"^xcore\.xt[md]\."),
    ("sinks", r"^xcore\.x(ms|rs)[md]\."),
    ("dummy_cap", r"^xcore\.xcd\."),
    ("pair", r"^xcore\.xpair\."),
    ("followers", r"^xfol\."),
    ("otas", r"^x(ofs|drop)\."),
    ("bias", r"^xbias\."),
]
DEVICE = re.compile(r"^inoise_total_n\.xdut\.(\S+?)\.(n\w+)\s*=\s*(\S+)$")


def group_of(path):
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    return "other"


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_contributions.txt")
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        sys.exit("noise_groups: cannot read %s: %s" % (path, error))

    total = None
    power = {}
    for line in lines:
        if line.startswith("inoise_total ="):
            total = float(line.split("=")[1])
            continue
        match = DEVICE.match(line.strip())
        if not match:
            continue
        instance, device, value = match.groups()
        # Only the device total, not its partial sources, which carry a suffix after the model name
        if device not in ("nsg13_lv_nmos", "nsg13_lv_pmos", "nr1"):
            continue
        group = group_of(instance + ".")
        power[group] = power.get(group, 0.0) + float(value) ** 2

    if total is None or not power:
        sys.exit("noise_groups: %s has no device totals" % path)
    for group, value in sorted(power.items(), key=lambda item: -item[1]):
        print("noise_%s_na = %.2f" % (group, math.sqrt(value) * 1e9))
    print("noise_accounted_pct = %.1f" % (100 * sum(power.values()) / total ** 2))


if __name__ == "__main__":
    main()

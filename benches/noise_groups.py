#!/usr/bin/env python3
"""Prints the input-referred noise of each block from the noise bench's device totals.

Reads noise_contributions.txt in $SIGNOFF_DIR (ngspice 'print all' of the noise2 plot) and adds
the device totals of each block in quadrature. The extracted core's devices are renumbered, so
they are put in groups by the nets on their terminals, read from cells.spice.
"""
import math
import os
import re
import sys

# Device paths below xdut, first match wins
GROUPS = [
    ("rf", r"^xcore\.xt[md]\.x(r[ab]\d?|l\ds\d+)\."),
    ("trim", r"^xcore\.(xt[md]\.x[np]\d[ab]|x[ib]\d[np])\."),
    ("inverters", r"^xcore\.xt[md]\."),
    ("sinks", r"^xcore\.x(ms|rs)[md]\."),
    ("dummy_cap", r"^xcore\.xcd\."),
    ("pair", r"^xcore\.xpair\."),
    ("followers", r"^xfol\."),
    ("otas", r"^x(ofs|drop|out|net)\."),
    ("supply", r"^xsup\."),
    ("bias", r"^xbias\."),
]
# Extracted core devices, by model and terminal nets
INVERTER_GATES = {"in", "ind"}
SINK_GATES = {"ctlm", "nbs"}
PAIR_GATES = {"tm", "td", "ctlt"}
PAIR_OUTPUTS = {"pm", "pd"}

DEVICE = re.compile(r"^inoise_total_n\.xdut\.(\S+?)\.(n\w+)\s*=\s*(\S+)$")


def group_of(path):
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    return "other"


def extracted_core_groups(path):
    """Map each device of an extracted sumrix_core to its group; empty for a schematic core."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        sys.exit("noise_groups: cannot read %s: %s" % (path, error))

    groups = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == "sumrix_core"
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        nets = [word.lower() for word in words[1:] if "=" not in word]
        model, terminals = nets[-1], nets[:-1]
        if model in ("sumrix_tia", "sumrix_pair"):
            # A schematic core: its named subcircuits are placed by GROUPS
            return {}
        if model.startswith("sg13_lv_") and len(terminals) == 4:
            gate = terminals[1]
            if gate in INVERTER_GATES:
                groups[head] = "inverters"
            elif gate in SINK_GATES:
                groups[head] = "sinks"
            elif gate in PAIR_GATES:
                groups[head] = "pair"
            else:
                # the feedback networks' switches and the inverters that drive their gates
                groups[head] = "trim"
        elif model == "rsil":
            ends = set(terminals[:2])
            groups[head] = "pair" if ends & PAIR_OUTPUTS else "rf"
        elif model == "rppd":
            groups[head] = "sinks"
        elif model == "cap_cmim":
            groups[head] = "dummy_cap"
        else:
            sys.exit("noise_groups: no group for the extracted device line '%s'" % line)
    return groups


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_contributions.txt")
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        sys.exit("noise_groups: cannot read %s: %s" % (path, error))

    core = extracted_core_groups(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cells.spice"))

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
        parts = instance.split(".")
        if parts[0] == "xcore" and len(parts) == 2 and parts[1] in core:
            group = core[parts[1]]
        else:
            group = group_of(instance + ".")
        power[group] = power.get(group, 0.0) + float(value) ** 2

    if total is None or not power:
        sys.exit("noise_groups: %s has no device totals" % path)
    for group, value in sorted(power.items(), key=lambda item: -item[1]):
        print("noise_%s_na = %.2f" % (group, math.sqrt(value) * 1e9))
    print("noise_accounted_pct = %.1f" % (100 * sum(power.values()) / total ** 2))


if __name__ == "__main__":
    main()

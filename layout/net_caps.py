import argparse
import re
import sys
from collections import defaultdict

# WIRE LOADS THAT THE SCHEMATIC CARRIED
# net: (extracted name, fF, the cparasitic elements they came from)
ESTIMATES = {
    "in": ("in", 15, "XCWI"),
    "ind": ("ind", 15, "XCWID"),
    "tm": ("tm", 20, "XCWTM and XCWO of XTM"),
    "td": ("td", 20, "XCWTD and XCWO of XTD"),
    "pm": ("pm", 8, "XCWM"),
    "pd": ("pd", 8, "XCWD"),
    "cs": ("xpair_cs", 10, "XCWS"),
}

# MAIN AGAINST DUMMY
# Each main net beside the dummy net that should match it, and the supplies that the table splits out.
# In the core the dummy TIA's output td is also the far end of its feedback network, so it is held
# against both fb and tm.
SIDES = [("in", "ind"), ("fb", "td"), ("tm", "td"), ("pm", "pd")]
SUPPLIES = ["vdd", "vddi", "vss"]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def spice_value(token):
    match = VALUE.match(token)
    if not match:
        raise ValueError(f"{token!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def net_couplings(path, cell="sumrix_core"):
    """{(net, other net): farads}, each capacitor entered under both orders of its two nets."""
    with open(path, errors="replace") as handle:
        text = handle.read()
    lines = logical_lines(text)
    if not any(re.match(rf"\.subckt\s+{cell}\b", line, re.IGNORECASE) for _, line in lines):
        raise ValueError(f"{path}: no .subckt {cell}")
    if not any(line.strip().lower().startswith(".ends") for _, line in lines):
        raise ValueError(f"{path}: .subckt {cell} is not closed (file cut short)")
    couplings = defaultdict(float)
    count = 0
    for number, line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise ValueError(f"{path}:{number}: capacitor with fewer than two nets and a value")
        try:
            value = spice_value(fields[3])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        one, other = fields[1:3]
        couplings[(one, other)] += value
        if other != one:
            couplings[(other, one)] += value
        count += 1
    if not count:
        raise ValueError(f"{path}: no capacitors")
    return dict(couplings)


def net_capacitance(path, cell="sumrix_core"):
    """{net: farads}, each capacitor counted once on each of its two nets."""
    totals = defaultdict(float)
    for (net, _), value in net_couplings(path, cell).items():
        totals[net] += value
    return dict(totals)


def rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def sides(couplings):
    """{(net, partner): {"total", each supply, "partner", "signals": farads}} for both nets of each pair
    of SIDES. The partner is the net's counterpart on the other side; signals is the rest."""
    split = {}
    for pair in SIDES:
        for net, partner in (pair, pair[::-1]):
            row = defaultdict(float)
            for (one, other), value in couplings.items():
                if one != net:
                    continue
                row["total"] += value
                key = other if other in SUPPLIES else "partner" if other == partner else "signals"
                row[key] += value
            split[(net, partner)] = {key: row.get(key, 0.0) for key in ["total", *SUPPLIES, "partner", "signals"]}
    return split


def sides_table(couplings):
    rows = [("Side", "Net", "Total (fF)", *(f"To {name} (fF)" for name in SUPPLIES), "To the other side (fF)",
             "To other signals (fF)")]
    split = sides(couplings)
    for main, dummy in SIDES:
        for side, net, partner in (("main", main, dummy), ("dummy", dummy, main)):
            values = split[(net, partner)]
            rows.append((side, f"``{net}``", *(f"{values[key] * 1e15:.2f}" for key in ["total", *SUPPLIES, "partner", "signals"])))
    return rst_table(rows)


def table(totals):
    rows = [("Net", "Schematic estimate (fF)", "Extracted (fF)", "Estimate from")]
    for net, (name, estimate, source) in ESTIMATES.items():
        rows.append((f"``{net}``", f"{estimate:g}", f"{totals.get(name, 0.0) * 1e15:.1f}", source))
    return rst_table(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extracted capacitance on the main nets of sumrix_core, and main "
                                                 "against dummy side")
    parser.add_argument("netlist", help="extracted netlist, build/extracted/sumrix_core.spice")
    arguments = parser.parse_args(argv)
    try:
        couplings = net_couplings(arguments.netlist)
    except (OSError, ValueError) as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1
    totals = defaultdict(float)
    for (net, _), value in couplings.items():
        totals[net] += value
    print("Against the schematic's wire loads:\n")
    print(table(totals))
    print("\nMain against dummy side:\n")
    print(sides_table(couplings))
    return 0


if __name__ == "__main__":
    sys.exit(main())

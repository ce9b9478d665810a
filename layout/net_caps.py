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


def net_capacitance(path, cell="sumrix_core"):
    """{net: farads}, each capacitor counted once on each of its two nets."""
    with open(path, errors="replace") as handle:
        text = handle.read()
    lines = logical_lines(text)
    if not any(re.match(rf"\.subckt\s+{cell}\b", line, re.IGNORECASE) for _, line in lines):
        raise ValueError(f"{path}: no .subckt {cell}")
    if not any(line.strip().lower().startswith(".ends") for _, line in lines):
        raise ValueError(f"{path}: .subckt {cell} is not closed (file cut short)")
    totals = defaultdict(float)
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
        for net in fields[1:3]:
            totals[net] += value
        count += 1
    if not count:
        raise ValueError(f"{path}: no capacitors")
    return dict(totals)


def table(totals):
    rows = [("Net", "Schematic estimate (fF)", "Extracted (fF)", "Estimate from")]
    for net, (name, estimate, source) in ESTIMATES.items():
        rows.append((f"``{net}``", f"{estimate:g}", f"{totals.get(name, 0.0) * 1e15:.1f}", source))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extracted capacitance on the main nets of sumrix_core")
    parser.add_argument("netlist", help="extracted netlist, build/extracted/sumrix_core.spice")
    arguments = parser.parse_args(argv)
    try:
        totals = net_capacitance(arguments.netlist)
    except (OSError, ValueError) as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1
    print(table(totals))
    return 0


if __name__ == "__main__":
    sys.exit(main())

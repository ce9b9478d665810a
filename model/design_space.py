import argparse
import itertools
import math
import sys
from pathlib import Path

from model import budget, devices
from model.measure import worst_corner

# The sweep follows the design space exploration of "Predictive design space exploration of maximum
# bandwidth CMOS photoreceiver preamplifiers", Section 4 (Figure 5), applied to the whole chain:
# the inverter TIA, the CS pair and the followers, at every corner of the channel.

# GRID
LENGTHS = (0.13e-6, 0.15e-6, 0.18e-6, 0.2e-6, 0.25e-6)
WIDTHS = (30e-6, 40e-6, 50e-6, 60e-6, 70e-6, 80e-6, 100e-6)
RF_SQUARES = (80, 90, 100, 110, 120, 130, 140, 150, 160, 180)
RD_SQUARES = (44, 56, 72, 88, 108)
PAIR_WIDTHS = (40e-6, 56e-6, 72e-6, 96e-6)

# LIMITS
TARGET_CORNER = "ss_hot"
STRETCH = 1.4e9
LIMITS = {
    "noise": 400e-9,              # worst corner, 1 MHz to 1 GHz
    "power": 10e-3,               # tt
    "zt": 60.0,                   # every corner, dBOhm
    "q": (0.55, 0.80),            # TIA Q at every corner
    "bw_floor": 0.9e9,            # chain bandwidth at every corner
    "held": True,                 # the drop loop keeps control at every corner
}
RELAXATIONS = [("noise",), ("power",), ("zt",), ("q",), ("bw_floor",), ("held",), ("noise", "zt"), tuple(LIMITS)]
NOISE_STEPS = (300e-9, 325e-9, 350e-9, 375e-9, 400e-9, 450e-9, 500e-9)
POWER_STEPS = (4e-3, 6e-3, 8e-3, 10e-3, 12e-3)
LIMIT_NAMES = {
    "noise": f"noise at most {LIMITS['noise'] * 1e9:.0f} nA",
    "power": f"power at most {LIMITS['power'] * 1e3:.0f} mW",
    "zt": f"zt at least {LIMITS['zt']:.0f} dBOhm",
    "q": f"Q from {LIMITS['q'][0]:.2f} to {LIMITS['q'][1]:.2f}",
    "bw_floor": f"bandwidth at least {LIMITS['bw_floor'] / 1e9:.1f} GHz",
    "held": "drop held",
}
SHORT_NAMES = {"noise": "noise", "power": "power", "zt": "zt", "q": "Q", "bw_floor": "bandwidth floor",
               "held": "drop"}


def grid():
    for length, width, rf, rd, pair in itertools.product(LENGTHS, WIDTHS, RF_SQUARES, RD_SQUARES, PAIR_WIDTHS):
        yield budget.Sizing(wn=width, l=length, rf_length=rf * budget.RF_WIDTH, rd_length=rd * budget.RD_WIDTH,
                            pair_width=pair)


def squares(length, width):
    return round(length / width)


# CALIBRATION
def finite(value, what):
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} is {value!r}, not a finite number")
    return float(value)


def calibration(model, measured):
    """Per corner: measured over model for bandwidth and noise, measured minus model for zt (dB)."""
    if not model:
        raise ValueError("no model figures to calibrate")
    result = {}
    for corner, figures in model.items():
        if corner not in measured:
            raise ValueError(f"no measured figures at {corner}")
        entry = {}
        for key in ("bw", "noise", "zt"):
            if key not in figures or key not in measured[corner]:
                raise ValueError(f"{corner}: {key} is missing")
            value = finite(figures[key], f"{corner} model {key}")
            reference = finite(measured[corner][key], f"{corner} measured {key}")
            if key == "zt":
                entry[key] = reference - value
            else:
                if value <= 0 or reference <= 0:
                    raise ValueError(f"{corner}: {key} must be positive")
                entry[key] = reference / value
        result[corner] = entry
    return result


def apply_calibration(figures, factors):
    return {corner: {**values, "bw": values["bw"] * factors[corner]["bw"],
                     "noise": values["noise"] * factors[corner]["noise"],
                     "zt": values["zt"] + factors[corner]["zt"]}
            for corner, values in figures.items()}


# CALIBRATION
# The sweep is of the channel with one rsil Rf, so it is calibrated against the extracted channel
# as it was before the feedback trim (signoff run of 2026-12-22 with a 140 square Rf)
UNTRIMMED = {
    "tt": {"bw": 1.317e9, "noise": 293.5e-9, "zt": 65.38},
    "ss_cold": {"bw": 1.003e9, "noise": 339.8e-9, "zt": 65.31},
    "ss_hot": {"bw": 0.914e9, "noise": 340.7e-9, "zt": 66.77},
    "ff_cold": {"bw": 1.682e9, "noise": 287.6e-9, "zt": 64.12},
    "ff_hot": {"bw": 1.307e9, "noise": 304.4e-9, "zt": 65.21},
    "ss_bcs_cold": {"bw": 1.166e9, "noise": 378.8e-9, "zt": 61.88},
}
UNTRIMMED_POWER_TT = 4.965e-3


# EVALUATION
def corner_figures(sizing, folder=None):
    figures = {}
    for corner in devices.CORNERS:
        check = budget.channel(corner, sizing, folder)
        tia = check["tia"]
        figures[corner] = {"bw": check["chain_f3db"], "noise": check["noise"]["total"], "zt": check["zt_dbohm"],
                           "q": tia.q, "held": check["pair"]["held"], "power": check["power"],
                           "ro_av": tia.ro / tia.av, "tia_f3db": tia.f3db, "pair_pole": check["pair"]["pole"],
                           "follower_f3db": check["follower"]["f3db"]}
    return figures


def summarise(sizing, figures, factors, power_offset):
    """One design point from its calibrated corner figures, with the worst corner of each."""
    calibrated = apply_calibration(figures, factors)
    noise_corner, noise = worst_corner({c: v["noise"] for c, v in calibrated.items()}, "max")
    zt_corner, zt = worst_corner({c: v["zt"] for c, v in calibrated.items()}, "min")
    bw_corner, bw_min = worst_corner({c: v["bw"] for c, v in calibrated.items()}, "min")
    q_low = worst_corner({c: v["q"] for c, v in figures.items()}, "min")[1]
    q_high = worst_corner({c: v["q"] for c, v in figures.items()}, "max")[1]
    return {"sizing": sizing, "bw": calibrated[TARGET_CORNER]["bw"], "noise": noise, "noise_corner": noise_corner,
            "zt": zt, "zt_corner": zt_corner, "bw_min": bw_min, "bw_corner": bw_corner, "q_low": q_low,
            "q_high": q_high, "held": all(v["held"] for v in figures.values()),
            "power": finite(figures["tt"]["power"], "tt power") + power_offset,
            "ro_av": figures[TARGET_CORNER]["ro_av"],
            "stages": {key: figures[TARGET_CORNER][key] for key in ("tia_f3db", "pair_pole", "follower_f3db")}}


# PICKS
def meets(point, limits):
    for key, limit in limits.items():
        if limit is None:
            continue
        if key == "held":
            if point["held"] is not True and point["held"] is not False:
                raise ValueError(f"held is {point['held']!r}")
            if limit and not point["held"]:
                return False
            continue
        if key == "q":
            low = finite(point["q_low"], "q_low")
            high = finite(point["q_high"], "q_high")
            if low < limit[0] or high > limit[1]:
                return False
            continue
        field = "bw_min" if key == "bw_floor" else key
        value = finite(point[field], field)
        if key in ("noise", "power"):
            if value > limit:
                return False
        elif value < limit:
            return False
    return True


def best_under(points, limits):
    """Point of highest bandwidth at the target corner that meets the limits, or None."""
    best = None
    for point in points:
        bandwidth = finite(point["bw"], "bandwidth")
        if meets(point, limits) and (best is None or bandwidth > best["bw"]):
            best = point
    return best


def pareto_front(points, maximise="bw", minimise="noise"):
    """Points that no other point beats on both figures, in rising order of the minimised one."""
    table = sorted(((finite(point[minimise], minimise), -finite(point[maximise], maximise), k)
                    for k, point in enumerate(points)))
    front = []
    best = -math.inf
    for low, negative_high, k in table:
        if -negative_high > best:
            front.append(points[k])
            best = -negative_high
    return front


def relaxed(limits, *keys):
    return {name: (None if name in keys else value) for name, value in limits.items()}


# REPORT
def sizes_text(sizing):
    return (f"L {sizing.l * 1e6:.2f} um, Wn/Wp {sizing.wn * 1e6:.0f}/{sizing.wp * 1e6:.0f} um, "
            f"Rf {squares(sizing.rf_length, budget.RF_WIDTH)} squares, RD {squares(sizing.rd_length, budget.RD_WIDTH)} "
            f"squares, CS {sizing.pair_width * 1e6:.0f} um")


def point_row(point):
    sizing = point["sizing"]
    return [f"{point['bw'] / 1e9:.3f}", f"{point['noise'] * 1e9:.0f} ({point['noise_corner']})",
            f"{point['power'] * 1e3:.2f}", f"{point['zt']:.1f} ({point['zt_corner']})",
            f"{point['q_low']:.2f} to {point['q_high']:.2f}", f"{sizing.l * 1e6:.2f}", f"{sizing.wn * 1e6:.0f}",
            f"{squares(sizing.rf_length, budget.RF_WIDTH)}", f"{squares(sizing.rd_length, budget.RD_WIDTH)}",
            f"{sizing.pair_width * 1e6:.0f}", f"{point['ro_av']:.0f}"]


POINT_HEADINGS = ["ss_hot chain (GHz)", "Worst noise (nA)", "tt power (mW)", "Lowest zt (dBOhm)", "TIA Q",
                  "L (um)", "Wn (um)", "Rf (squares)", "RD (squares)", "CS (um)", "Ro/Av at ss_hot (ohm)"]


def edges(sizing):
    axes = [("L", sizing.l, LENGTHS), ("Wn", sizing.wn, WIDTHS),
            ("Rf", squares(sizing.rf_length, budget.RF_WIDTH), RF_SQUARES),
            ("RD", squares(sizing.rd_length, budget.RD_WIDTH), RD_SQUARES),
            ("CS width", sizing.pair_width, PAIR_WIDTHS)]
    return [name for name, value, values in axes if math.isclose(value, values[0]) or math.isclose(value, values[-1])]


def series(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def stage_text(point):
    stages = point["stages"]
    slowest = min(stages, key=stages.get)
    names = {"tia_f3db": "the TIA", "pair_pole": "the pair pole", "follower_f3db": "the follower"}
    return (f"At that point the uncalibrated model puts the TIA alone at {stages['tia_f3db'] / 1e9:.2f} GHz, the "
            f"pair pole at {stages['pair_pole'] / 1e9:.2f} GHz and the follower at "
            f"{stages['follower_f3db'] / 1e9:.2f} GHz at {TARGET_CORNER}, so {names[slowest]} sets the bandwidth.")


def answer(points, best):
    if best is not None and best["bw"] >= STRETCH:
        return (f"The stretch bandwidth of {STRETCH / 1e9:.1f} GHz at {TARGET_CORNER} is reachable under these limits. "
                f"The fastest point reads {best['bw'] / 1e9:.3f} GHz with {sizes_text(best['sizing'])}, "
                f"{best['noise'] * 1e9:.0f} nA at {best['noise_corner']} and {best['power'] * 1e3:.2f} mW at tt.")
    reached = 0.0 if best is None else best["bw"]
    text = [f"The stretch bandwidth of {STRETCH / 1e9:.1f} GHz at {TARGET_CORNER} is not reachable under these limits."]
    if best is not None:
        text.append(f"The fastest point reads {reached / 1e9:.3f} GHz, {(STRETCH - reached) / 1e9:.3f} GHz "
                    f"({100 * (1 - reached / STRETCH):.0f} percent) short, with {sizes_text(best['sizing'])}.")
    if best is not None and "stages" in best:
        text.append(stage_text(best))
    binding = []
    for key in LIMITS:
        other = best_under(points, relaxed(LIMITS, key))
        if other is not None and other["bw"] > reached * 1.005:
            binding.append((key, other))
    if binding:
        parts = [f"{LIMIT_NAMES[key]} ({other['bw'] / 1e9:.3f} GHz without it)" for key, other in binding]
        text.append(("The limit that binds is " if len(parts) == 1 else "The limits that bind are ")
                    + " and ".join(parts) + ".")
    both = best_under(points, relaxed(LIMITS, "noise", "zt"))
    if both is not None and both["bw"] > reached * 1.005:
        text.append(f"A lower Rf raises the noise and lowers zt, and without both of these limits the fastest "
                    f"point reads {both['bw'] / 1e9:.3f} GHz.")
    everything = best_under(points, relaxed(LIMITS, *LIMITS))
    verdict = "still short of" if everything["bw"] < STRETCH else "above"
    edge = edges(everything["sizing"])
    text.append(f"With no limit at all the grid's fastest point reads {everything['bw'] / 1e9:.3f} GHz, "
                f"{verdict} {STRETCH / 1e9:.1f} GHz, at {everything['noise'] * 1e9:.0f} nA and "
                f"{everything['zt']:.1f} dBOhm at {everything['zt_corner']}"
                + (f", with {series(edge)} on the edge of the grid." if edge else "."))
    return " ".join(text)


def peaking_at(q):
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q ** 2))) if q > 1 / math.sqrt(2) else 0.0


def render(points, built, factors, power_offset, figure_name):
    if not points:
        raise ValueError("no design points to report")
    best = best_under(points, LIMITS)
    out = [".. Generated by make design-space (python3 -m model.design_space, model/design_space.py). "
           "Do not edit by hand.", "",
           "Design space", "============", "",
           "We sweep the free sizes of the channel (inverter TIA, CS pair and followers) and evaluate every point "
           "at the six corners with the budget's equations on simulated devices (``model/budget.py``, "
           "``model/devices.py``). This applies the design space exploration of \"Predictive design space "
           "exploration of maximum bandwidth CMOS photoreceiver preamplifiers\" (Section 4, Figure 5) to the "
           "whole chain. The paper plots the Ro/Av an amplifier must reach against bandwidth and "
           "transimpedance, and the front below lists that figure at ss_hot for each point. Every bandwidth, "
           "noise, zt and power figure in this note is calibrated to the extracted channel (see Calibration).", "",
           answer(points, best), ""]
    if best is not None and edges(best["sizing"]):
        out += [f"The fastest point lies on the edge of the grid in {series(edges(best['sizing']))}.", ""]

    out += ["Grid", "----", "",
            f"The grid holds {len(points)} points, each evaluated at six corners:", "",
            "- inverter L: " + ", ".join(f"{value * 1e6:.2f}" for value in LENGTHS) + " um",
            "- inverter Wn: " + ", ".join(f"{value * 1e6:.0f}" for value in WIDTHS) + " um, with Wp = 2 Wn",
            "- Rf: " + ", ".join(str(value) for value in RF_SQUARES) + " squares of rsil 0.5 um",
            "- RD: " + ", ".join(str(value) for value in RD_SQUARES) + " squares of rsil 0.5 um",
            "- CS width: " + ", ".join(f"{value * 1e6:.0f}" for value in PAIR_WIDTHS) + " um at L 0.2 um", "",
            "The pair current is the 0.17 VDD drop over RD, and Mt scales with the CS width as built (200 over 56). "
            "The followers, the input and the loads are those of the built channel. Each device is simulated once "
            "per corner and size, and the results are kept for the run. The points draw "
            f"{min(p['power'] for p in points) * 1e3:.1f} to {max(p['power'] for p in points) * 1e3:.1f} mW at tt.", "",
            "Limits", "------", "",
            f"- chain bandwidth at {TARGET_CORNER} is maximised",
            f"- input noise (1 MHz to 1 GHz) at most {LIMITS['noise'] * 1e9:.0f} nA at the worst corner",
            f"- supply power at most {LIMITS['power'] * 1e3:.0f} mW at tt",
            f"- zt at least {LIMITS['zt']:.0f} dBOhm and chain bandwidth at least {LIMITS['bw_floor'] / 1e9:.1f} GHz "
            "at every corner",
            f"- TIA Q from {LIMITS['q'][0]:.2f} to {LIMITS['q'][1]:.2f} at every corner "
            f"({peaking_at(LIMITS['q'][1]):.1f} dB of peaking at {LIMITS['q'][1]:.2f})",
            f"- the drop held at {budget.DROP_FRACTION:.2f} VDD at every corner, with ctlt at least "
            f"{budget.CTLT_MARGIN:.1f} V below the rail", "",
            "Calibration", "-----------", "",
            "The model differs from the extracted channel. The chain bandwidth and the noise are therefore scaled "
            "by the ratio of the measured to the modelled built design at each corner, zt is shifted by the "
            "difference in dB, and the power at tt is raised by what the model leaves out (OTAs, bias, sinks). "
            "The calibration is exact at the built design and assumes that the model's error stays the same "
            "across the grid. It does not follow the wire and fringe capacitance of a layout drawn to other sizes. "
            "The measured figures are the sign-off results listed in ``doc/budget.rst``.", ""]
    rows = [[corner, f"{factors[corner]['bw']:.3f}", f"{factors[corner]['noise']:.3f}", f"{factors[corner]['zt']:+.2f}"]
            for corner in factors]
    out += budget.rst_table(["Corner", "Bandwidth ratio", "Noise ratio", "zt offset (dB)"], rows)
    out += ["", f"The power offset at tt is {power_offset * 1e3:+.2f} mW.", ""]

    out += ["Best bandwidth against noise and power", "--------------------------------------", "",
            f"Each cell is the highest calibrated chain bandwidth at {TARGET_CORNER} (GHz) that meets the zt, Q, "
            "bandwidth floor and drop limits with at most the given worst-corner noise and tt power.", ""]
    rows = []
    for noise in NOISE_STEPS:
        row = [f"{noise * 1e9:.0f} nA"]
        for power in POWER_STEPS:
            limits = {**LIMITS, "noise": noise, "power": power}
            point = best_under(points, limits)
            row.append("none" if point is None else f"{point['bw'] / 1e9:.3f}")
        rows.append(row)
    out += budget.rst_table(["Noise limit"] + [f"{power * 1e3:.0f} mW" for power in POWER_STEPS], rows)

    valid = [point for point in points if meets(point, {**LIMITS, "noise": None})]
    front = [point for point in pareto_front(valid) if point["noise"] <= 500e-9]
    out += ["", "Front", "-----", "",
            "Points on the front of bandwidth against worst-corner noise, within every other limit, up to 500 nA. "
            "The built design is the last row.", ""]
    out += budget.rst_table(POINT_HEADINGS, [point_row(point) for point in front] + [point_row(built)])

    out += ["", "What limits the bandwidth", "-------------------------", "",
            "The fastest point with every limit, and with each limit dropped in turn.", ""]
    rows = [["every limit"] + (["none"] * len(POINT_HEADINGS) if best is None else point_row(best))]
    for keys in RELAXATIONS:
        point = best_under(points, relaxed(LIMITS, *keys))
        label = "no limit" if len(keys) == len(LIMITS) else "without " + series([SHORT_NAMES[key] for key in keys])
        rows.append([label] + (["none"] * len(POINT_HEADINGS) if point is None else point_row(point)))
    out += budget.rst_table(["Limits"] + POINT_HEADINGS, rows)
    out += ["", f".. image:: {figure_name}", "", "Chain bandwidth at ss_hot against worst-corner noise. Grey "
            "points miss the zt, Q, bandwidth floor or drop limits, and the others are coloured by their power "
            "at tt."]
    return "\n".join(out) + "\n"


def plot(points, built, path):
    import io

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from PIL import Image

    shape = {**LIMITS, "noise": None, "power": None}
    valid = [point for point in points if meets(point, shape)]
    other = [point for point in points if not meets(point, shape)]
    front = pareto_front([point for point in valid if meets(point, {"power": LIMITS["power"]})])
    best = best_under(points, LIMITS)

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.scatter([p["noise"] * 1e9 for p in other], [p["bw"] / 1e9 for p in other], s=3, c="0.8",
                 linewidths=0, label="misses zt, Q, floor or drop")
    dots = axes.scatter([p["noise"] * 1e9 for p in valid], [p["bw"] / 1e9 for p in valid], s=5,
                        c=[p["power"] * 1e3 for p in valid], cmap="viridis", linewidths=0)
    figure.colorbar(dots, ax=axes, label="power at tt (mW)")
    axes.step([p["noise"] * 1e9 for p in front], [p["bw"] / 1e9 for p in front], where="post", color="black",
              linewidth=0.8, label="front")
    axes.axvline(LIMITS["noise"] * 1e9, color="tab:red", linewidth=1)
    axes.axhline(STRETCH / 1e9, color="tab:red", linewidth=1, linestyle="--")
    axes.plot([built["noise"] * 1e9], [built["bw"] / 1e9], marker="*", markersize=12, color="tab:red",
              markeredgecolor="black", linestyle="none", label="built")
    if best is not None:
        axes.plot([best["noise"] * 1e9], [best["bw"] / 1e9], marker="D", markersize=6, color="white",
                  markeredgecolor="black", linestyle="none", label="fastest within the limits")
    axes.set_xlim(200, 700)
    axes.set_xlabel("worst-corner input noise, 1 MHz to 1 GHz (nA)")
    axes.set_ylabel("chain bandwidth at ss_hot (GHz)")
    axes.legend(loc="lower right", fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()

    # a palette image keeps the scatter plot near 25 kB instead of 75 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    pyplot.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)


def explore(folder=None):
    folder = devices.run_folder(folder)
    built_figures = corner_figures(budget.BUILT, folder)
    factors = calibration(built_figures, UNTRIMMED)
    power_offset = UNTRIMMED_POWER_TT - built_figures["tt"]["power"]
    built = summarise(budget.BUILT, built_figures, factors, power_offset)
    points = [summarise(sizing, corner_figures(sizing, folder), factors, power_offset) for sizing in grid()]
    return points, built, factors, power_offset


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.design_space")
    parser.add_argument("--run-dir", default=None, help="folder for the ngspice decks and logs")
    parser.add_argument("--doc", default="doc/design_space.rst")
    parser.add_argument("--figure", default="doc/design_space.png")
    args = parser.parse_args(argv)
    try:
        points, built, factors, power_offset = explore(args.run_dir)
    except (devices.SimulationError, ValueError) as error:
        print(f"design space failed: {error}", file=sys.stderr)
        return 1
    figure = Path(args.figure)
    plot(points, built, figure)
    text = render(points, built, factors, power_offset, figure.name)
    Path(args.doc).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

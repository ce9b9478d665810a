import argparse
import csv
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from benches import gen_prbs7
from model.eye import eye_height, waveform
from model.measure import read_complete_text, read_ngspice_table, worst_corner

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/sumrix.toml")
DEFAULT_SPEC = Path("build/signoff/sumrix/spec")
DOC = Path("doc")

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RESPONSE = ["f_hz", "channel_re", "channel_im", "model_re", "model_im"]
NOISE = ["f_hz", "channel_out_v2hz", "model_out_v2hz", "channel_in_a2hz"]
EYE = ["t_s", "v_out"]

MISMATCH_CORNER = "ss_cold"
MODEL_EYE_BITS = 3 * 127           # model_eye.txt holds the last three repeats
FIGURE_SIZE = (6, 3.5)
DPI = 100


class DatasheetError(ValueError):
    pass


# CONFIGURATION
def load_config(path):
    """Corners and rows of a signoff configuration, those of its include first."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: configuration not found")
    data = tomllib.loads(path.read_text())
    merged = {"corner": [], "spec": []}
    include = data.get("include")
    if include:
        included = load_config(ROOT / include)
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def limit_kind(spec):
    if "min" in spec and "max" in spec:
        return "both"
    if "min" in spec:
        return "min"
    if "max" in spec:
        return "max"
    raise DatasheetError(f"row {spec['name']} has no limit")


def worst_value(items, spec):
    """(where, value) of the item worst against the row's limits. A row with both limits takes
    the value nearest a limit, or furthest past one."""
    kind = limit_kind(spec)
    if kind != "both":
        return worst_corner(items, kind)
    margins = [(index, min(value - spec["min"], spec["max"] - value)) for index, (_, value) in enumerate(items)]
    index, _ = worst_corner(margins, "min")
    return items[index]


def missed(spec, value):
    return ("min" in spec and value < spec["min"]) or ("max" in spec and value > spec["max"])


def bench_of(spec):
    return spec["figure"].split(".")[0]


def source_of(bench):
    # the channel's benches simulate the extracted core with the other cells on the schematic
    return "model" if bench == "model" else "extracted core"


def configured_samples(config, bench, corner):
    counts = {spec["samples"] for spec in config["spec"]
              if bench_of(spec) == bench and spec.get("samples") and corner in spec.get("corners", [corner])}
    if len(counts) != 1:
        raise DatasheetError(f"the configuration gives bench {bench} {len(counts)} sample counts at {corner}")
    return counts.pop()


# SPEC FOLDERS
def read_values(path):
    """{(row, where): [values]} from a values.csv; a missing, garbled or non-finite entry fails.

    A place can hold more than one value, where a bench prints a figure more than once."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: values.csv not found")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header}, expected {','.join(VALUES_HEADER)}")
        for line_number, fields in enumerate(reader, 2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            row, where, text = fields[:3]
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{line_number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line_number}: {text!r} is not finite")
            values.setdefault((row, where), []).append(value)
    return values


class SpecData:
    """values.csv and the run folders of one or more spec folders, merged."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]
        if not self.folders:
            raise DatasheetError("no spec folder given")
        self.values = {}
        self.runs = {}
        origin = {}
        for folder in self.folders:
            if not folder.is_dir():
                raise DatasheetError(f"{folder}: spec folder not found (written by signoff run {CONFIG} "
                                     "or signoff sim)")
            for key, value in read_values(folder / "values.csv").items():
                if key in self.values and self.values[key] != value:
                    raise DatasheetError(f"{key[0]} at {key[1]} reads {self.values[key]} in {origin[key]} "
                                         f"and {value} in {folder}")
                self.values[key] = value
                origin[key] = folder

            # a run found in two folders is read from the first one given
            for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
                for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                    self.runs.setdefault(bench.name, {}).setdefault(run.name, run)

    def where(self):
        return ", ".join(str(folder) for folder in self.folders)

    def run(self, bench, name):
        try:
            return self.runs[bench][name]
        except KeyError:
            raise DatasheetError(f"no run folder {bench}/{name} in {self.where()}") from None

    def file(self, bench, name, file_name):
        path = self.run(bench, name) / file_name
        if not path.is_file():
            raise DatasheetError(f"{path}: not found")
        return path

    def samples(self, bench, corner, expected):
        """Run folders of samples 1 to expected at corner; a gap or an extra sample fails."""
        pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
        found = {int(match.group(1)): path for name, path in self.runs.get(bench, {}).items()
                 if (match := pattern.fullmatch(name))}
        wanted = set(range(1, expected + 1))
        if set(found) != wanted:
            missing = sorted(wanted - set(found))
            extra = sorted(set(found) - wanted)
            raise DatasheetError(f"{bench} at {corner}: {len(found)} sample folders in {self.where()}, "
                                 f"expected 1 to {expected} (missing {missing[:5]}, extra {extra[:5]})")
        return [found[k] for k in sorted(found)]

    def row_values(self, row):
        """(where, value) pairs of a row."""
        return [(where, value) for (name, where), found in self.values.items() if name == row for value in found]


def parse_where(where):
    """(corner, sample, statistic) of a values.csv place such as 'ss_cold iin=0 sample 3'."""
    match = re.fullmatch(r"(.+), (\S+) of (\d+) samples", where)
    if match:
        corner, sample, _ = parse_where(match.group(1))
        if sample is not None:
            raise DatasheetError(f"cannot read the place {where!r} in values.csv")
        return corner, None, (match.group(2), int(match.group(3)))
    fields = where.split()
    if not fields:
        raise DatasheetError("empty place in values.csv")
    corner, rest, sample = fields[0], fields[1:], None
    while rest:
        if rest[0] == "sample" and len(rest) > 1 and rest[1].isdigit():
            sample = int(rest[1])
            rest = rest[2:]
        elif "=" in rest[0]:
            rest = rest[1:]
        else:
            raise DatasheetError(f"cannot read the place {where!r} in values.csv")
    return corner, sample, None


# READERS
def read_columns(path, names):
    """A table written by numpy.savetxt under the heading '# names'; garbled or cut data fails."""
    path = Path(path)
    try:
        lines = read_complete_text(path).splitlines()
    except (OSError, ValueError) as error:
        raise DatasheetError(str(error)) from None
    if lines[0].split() != ["#", *names]:
        raise DatasheetError(f"{path}: heading {lines[0]!r}, expected '# {' '.join(names)}'")
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: not a row of numbers") from None
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: non-finite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: first column does not increase")
    return table


def read_figure(path, name):
    """The one 'name = value' line of a log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} is not finite")
    return value


def read_summary(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: garbled JSON ({error})") from None


def summary_number(summary, path, *keys):
    value = summary
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise DatasheetError(f"{path}: no {'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{path}: {'.'.join(keys)} = {value!r} is not a finite number")
    return float(value)


def read_transient(path, columns):
    """A wrdata of time and value pairs with one shared, increasing time column."""
    table = read_ngspice_table(path, columns=columns)
    time = table[:, 0]
    for k in range(2, columns, 2):
        if not np.allclose(table[:, k], time, rtol=1e-9, atol=0):
            raise DatasheetError(f"{path}: time columns disagree")
    if np.any(np.diff(time) <= 0):
        raise DatasheetError(f"{path}: time does not increase")
    return time, table[:, 1::2].T


# EYE
def fold_eye(time, value, first_bit_start, bit_time, phase, bits, points=129):
    """Traces over two bit times centred on the sampling instant of each bit.

    Returns (offset, traces), offset running from -bit_time to +bit_time. Every window must lie
    inside the waveform."""
    try:
        time, value, bits = waveform(time, value, bits)
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    if bits.size == 0:
        raise DatasheetError("no bits to fold")
    if not bit_time > 0:
        raise DatasheetError("bit_time must be positive")

    instants = first_bit_start + bits * bit_time + phase
    if instants.min() - bit_time < time[0] or instants.max() + bit_time > time[-1]:
        raise DatasheetError(f"the waveform from {time[0]:.6g} s to {time[-1]:.6g} s does not cover "
                             f"bits {bits.min()} to {bits.max()}")
    offset = np.linspace(-bit_time, bit_time, points)
    return offset, np.interp(instants[:, None] + offset[None, :], time, value)


def centred_phase(time, value, bits, bit_time, first_bit_start, skip_bits, threshold=0.0, phases=128):
    """Sampling phase in the middle of the eye's opening about a decision level.

    A flat-topped eye has its largest height anywhere along the top, so the phase of the
    largest height can sit near an edge. The phases whose height is at least half the largest
    are taken, walking out from the best one by less than a bit each way, and their middle is
    returned."""
    bits = np.asarray(bits, dtype=int)
    # the last three bits are left out, since the walk samples up to a bit past the search
    index = np.arange(skip_bits, len(bits) - 3)
    ones = bits[index] == 1

    def height(phase):
        samples = np.interp(first_bit_start + index * bit_time + phase, time, value)
        return 2 * min(samples[ones].min() - threshold, threshold - samples[~ones].max())

    best, best_phase = eye_height(time, value, bits[:-3], bit_time, first_bit_start, skip_bits,
                                  threshold=threshold)
    if not best > 0:
        raise DatasheetError("the eye is closed, so it has no centre")
    step = bit_time / phases
    ends = []
    for direction in (-1, 1):
        reach = 0.0
        for k in range(1, phases):
            if height(best_phase + direction * k * step) < best / 2:
                break
            reach = k * step
        ends.append(best_phase + direction * reach)
    return (ends[0] + ends[1]) / 2


def model_eye(data, corner):
    path = data.file("model", corner, "model_eye.txt")
    summary_path = data.file("model", corner, "model.json")
    summary = read_summary(summary_path)
    timing = {key: summary_number(summary, summary_path, "eye", key)
              for key in ("bit_time", "lead", "phase", "sigma", "k_sigma")}
    table = read_columns(path, EYE)
    time, value = table[:, 0], table[:, 1]

    # the record starts on a bit boundary, and its first bit can start its window too early
    first = (time[0] - timing["lead"]) / timing["bit_time"]
    if abs(first - round(first)) > 1e-3:
        raise DatasheetError(f"{path}: record does not start on a bit boundary")
    first = round(first)
    bits = np.arange(first + 1, first + MODEL_EYE_BITS)
    offset, traces = fold_eye(time, value, timing["lead"], timing["bit_time"], timing["phase"], bits)
    eye_pct = summary_number(summary, summary_path, "figures", "eye_pct")
    return offset, traces, timing, eye_pct


def transistor_eye(data, corner):
    path = data.file("prbs", corner, "prbs_out.txt")
    table = read_ngspice_table(path, columns=2)
    time, value = table[:, 0], table[:, 1]
    bits = gen_prbs7.prbs7(127) * gen_prbs7.REPEATS

    # as benches/prbs_eye.py, without the first repeat and with the decision at 0 V
    height, _ = eye_height(time, value, bits, gen_prbs7.BIT_TIME, gen_prbs7.LEAD, skip_bits=127,
                           threshold=0.0)
    phase = centred_phase(time, value, bits, gen_prbs7.BIT_TIME, gen_prbs7.LEAD, 127)
    offset, traces = fold_eye(time, value, gen_prbs7.LEAD, gen_prbs7.BIT_TIME, phase,
                              np.arange(127, len(bits) - 4))
    return offset, traces, height


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def corner_colours(corners):
    palette = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown",
               "tab:pink", "tab:gray", "tab:olive", "tab:cyan"]
    if len(corners) > len(palette):
        raise DatasheetError(f"{len(corners)} corners, more than the {len(palette)} colours")
    return dict(zip(corners, palette))


def png(figure, rect=(0, 0, 1, 1)):
    buffer = io.BytesIO()
    figure.tight_layout(rect=rect)
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot().close(figure)
    return buffer.getvalue()


def plot_zt(data, corners):
    plt = pyplot()
    colours = corner_colours(corners)
    curves = {}
    bandwidth = {}
    for corner in corners:
        curves[corner] = read_columns(data.file("model", corner, "model_response.txt"), RESPONSE)
        summary_path = data.file("model", corner, "model.json")
        bandwidth[corner] = summary_number(read_summary(summary_path), summary_path, "figures", "channel_bw_ghz")
    worst, worst_bw = worst_corner(bandwidth, "min")

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in corners:
        table = curves[corner]
        zt = 20 * np.log10(np.abs(table[:, 1] + 1j * table[:, 2]))
        axes.semilogx(table[:, 0], zt, color=colours[corner], lw=1.2, label=corner)
    table = curves[worst]
    model = 20 * np.log10(np.abs(table[:, 3] + 1j * table[:, 4]))
    axes.semilogx(table[:, 0], model, color=colours[worst], lw=1.2, ls="--", label=f"model, {worst}")
    axes.set_xlim(1e6, 10e9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBOhm)")
    axes.set_title(f"Differential transimpedance, extracted core\nmodel dashed at {worst}, "
                   f"the lowest bandwidth ({worst_bw:.3g} GHz)", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8, loc="lower left")
    return png(figure)


def plot_noise(data, corners):
    plt = pyplot()
    colours = corner_colours(corners)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in corners:
        table = read_columns(data.file("model", corner, "model_noise.txt"), NOISE)
        if np.any(table[:, 3] < 0):
            raise DatasheetError(f"model/{corner}/model_noise.txt: negative noise density")
        axes.loglog(table[:, 0], np.sqrt(table[:, 3]) * 1e12, color=colours[corner], lw=1.2, label=corner)
    axes.set_xlim(1e6, 10e9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (pA/sqrt(Hz))")
    axes.set_title("Input-referred noise current density, extracted core", fontsize=10)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8, ncol=2)
    return png(figure)


def eye_corner(data, config):
    spec = next((spec for spec in config["spec"] if spec["name"] == "eye"), None)
    if spec is None:
        raise DatasheetError("the configuration has no row eye")
    values = data.row_values("eye")
    if not values:
        raise DatasheetError(f"values.csv in {data.where()} holds no row eye")
    for where, _ in values:
        if parse_where(where)[1:] != (None, None):
            raise DatasheetError(f"row eye has a value at {where!r}, expected corners alone")
    return worst_corner(values, limit_kind(spec))


def plot_eye(data, config):
    plt = pyplot()
    corner, _ = eye_corner(data, config)
    model_offset, model_traces, timing, eye_pct = model_eye(data, corner)
    prbs_offset, prbs_traces, height = transistor_eye(data, corner)

    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharey=True)
    band = timing["k_sigma"] * timing["sigma"] * 1e3
    left.axhspan(-band, band, color="tab:red", alpha=0.2, lw=0,
                 label=f"noise, +-{timing['k_sigma']:g} sigma")
    left.plot(model_offset * 1e12, model_traces.T * 1e3, color="tab:blue", lw=0.3)
    left.set_title(f"Model, eye {eye_pct:.1f} % with noise", fontsize=9)
    right.plot(prbs_offset * 1e12, prbs_traces.T * 1e3, color="tab:green", lw=0.3)
    right.set_title(f"Extracted core, {height * 1e3:.1f} mV without noise", fontsize=9)
    for axes in (left, right):
        axes.axhline(0, color="black", lw=0.8, label="0 V decision level" if axes is left else None)
        axes.axvline(0, color="gray", lw=0.6, ls=":")
        axes.set_xlim(-timing["bit_time"] * 1e12, timing["bit_time"] * 1e12)
        axes.set_xlabel("Time from sampling instant (ps)")
    left.set_ylabel("outp - outn (mV)")
    figure.legend(loc="lower center", ncol=2, fontsize=7, frameon=False)
    figure.suptitle(f"PRBS7 eye at 1.25 Gb/s, {corner} (lowest model eye)", fontsize=10)
    return png(figure, rect=(0, 0.05, 1, 1))


def mismatch_data(data, config):
    corner = MISMATCH_CORNER
    bandwidth = [read_figure(run / "run.log", "bw_ghz")
                 for run in data.samples("ac", corner, configured_samples(config, "ac", corner))]

    expected = configured_samples(config, "dc", corner)
    rows = data.row_values("mc_offset")
    pair = []
    for k in range(1, expected + 1):
        found = [value for where, value in rows if where == f"{corner} sample {k}"]
        if len(found) != 1:
            raise DatasheetError(f"values.csv in {data.where()} has {len(found)} mc_offset values at "
                                 f"{corner} sample {k}, expected one")
        pair.append(found[0])
    if len(rows) != expected:
        raise DatasheetError(f"values.csv holds {len(rows)} mc_offset values, expected {expected}")

    output = []
    for run in data.samples("model", corner, configured_samples(config, "model", corner)):
        path = run / "model.json"
        output.append(summary_number(read_summary(path), path, "figures", "offset_out_mv"))
    return np.array(bandwidth), np.array(pair), np.array(output)


def plot_mismatch(data, config):
    plt = pyplot()
    bandwidth, pair, output = mismatch_data(data, config)
    counts = sorted({len(bandwidth), len(pair), len(output)})
    from matplotlib.ticker import MaxNLocator
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    left.hist(bandwidth, bins=12, color="tab:blue")
    left.set_xlabel("Bandwidth (GHz)")
    left.set_title(f"Bandwidth, lowest {bandwidth.min():.3f} GHz", fontsize=9)
    edges = np.histogram_bin_edges(np.concatenate([pair, output]), bins=16)
    right.hist(pair, bins=edges, color="tab:orange", alpha=0.7,
               label=f"|pm - pd|, worst {np.abs(pair).max():.2f} mV")
    right.hist(output, bins=edges, color="tab:purple", alpha=0.7,
               label=f"outp - outn (model bench), worst {np.abs(output).max():.2f} mV")
    right.set_xlabel("Offset (mV)")
    right.set_title("Offset after the loops", fontsize=9)
    right.set_ylim(top=right.get_ylim()[1] * 1.4)
    right.legend(fontsize=6, loc="upper left")
    for axes in (left, right):
        axes.set_ylabel("Samples")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    figure.suptitle(f"Mismatch at {MISMATCH_CORNER}, extracted core, {' and '.join(map(str, counts))} samples read",
                    fontsize=10)
    return png(figure)


def plot_startup(data, corners):
    plt = pyplot()
    colours = corner_colours(corners)
    records = {corner: read_transient(data.file("startup", corner, "startup_out.txt"), 12) for corner in corners}

    # the axis ends at one and a half times the last move of more than 5 mV from the final level
    moving = 0.0
    end = min(time[-1] for time, _ in records.values())
    for time, signals in records.values():
        for signal in signals[1:4]:
            away = np.nonzero(np.abs(signal - signal[-1]) > 5e-3)[0]
            if away.size:
                moving = max(moving, time[away[-1]])
        # and the output loop's last move of more than 0.3 mV, the start-up row's band
        difference = signals[4] - signals[5]
        away = np.nonzero(np.abs(difference - difference[-1]) > 0.3e-3)[0]
        if away.size:
            moving = max(moving, time[away[-1]])
    span = min(end, max(5e-6, math.ceil(1.5 * moving * 1e6) * 1e-6))

    figure, panels = plt.subplots(1, 4, figsize=FIGURE_SIZE)
    for axes in panels[1:3]:
        axes.sharey(panels[0])
    for corner in corners:
        time, (vdd, pm, pd, vref, outp, outn) = records[corner]
        for axes, signal in zip(panels, (pm, pd, vref)):
            axes.plot(time * 1e6, vdd, color=colours[corner], lw=0.8, ls=":")
            axes.plot(time * 1e6, signal, color=colours[corner], lw=1.0, label=corner)
        panels[3].plot(time * 1e6, (outp - outn) * 1e3, color=colours[corner], lw=1.0, label=corner)
    for axes, name in zip(panels, ("pm", "pd", "vref", "outp - outn")):
        axes.set_title(name, fontsize=9)
        axes.set_xlabel("Time (us)")
        axes.set_xlim(0, span * 1e6)
        axes.grid(True, lw=0.3)
    panels[0].set_ylabel("Voltage (V), vdd dotted")
    panels[3].set_ylim(-3, 3)
    panels[3].set_ylabel("mV, 10 uA drawn from outp")
    panels[3].yaxis.set_label_position("right")
    panels[2].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Start-up from a 1 us supply ramp, extracted core (first {span * 1e6:.0f} us "
                    f"of {end * 1e6:.0f} us)", fontsize=10)
    return png(figure)


# RESULTS TABLE
def limit_text(spec):
    kind = limit_kind(spec)
    if kind == "both":
        text = f"from {spec['min']:g} to {spec['max']:g}"
    else:
        text = f"{'at least' if kind == 'min' else 'at most'} {spec[kind]:g}"
    statistic = spec.get("statistic")
    return f"{statistic} {text}" if spec.get("samples") and statistic else text


def row_label(spec):
    notes = [spec["unit"]] if spec.get("unit") else []
    for name, choices in spec.get("at", {}).items():
        choices = choices if isinstance(choices, list) else [choices]
        notes.append(f"worst of {name} = {', '.join(map(str, choices))}")
    if spec.get("stretch"):
        notes.append("stretch")
    return spec["name"] + (f" ({', '.join(notes)})" if notes else "")


def row_cells(spec, corners, values):
    """One cell for each corner: the worst value there, 'not run' or 'n/a'."""
    covered = spec.get("corners", corners)
    by_corner = {}
    for where, value in values:
        corner, sample, statistic = parse_where(where)
        if corner not in corners:
            raise DatasheetError(f"row {spec['name']} has a value at {where!r}, a corner the configuration lacks")
        by_corner.setdefault(corner, []).append((where, value, sample, statistic))

    cells = []
    for corner in corners:
        found = by_corner.get(corner)
        if corner not in covered:
            cells.append("n/a")
            continue
        if not found:
            cells.append("not run")
            continue
        where, value = worst_value([(where, value) for where, value, _, _ in found], spec)
        text = f"{value:.4g}"
        samples = {sample for _, _, sample, _ in found if sample is not None}
        statistics = [statistic for _, _, _, statistic in found if statistic is not None]
        if statistics:
            text += f" ({statistics[0][0]} of {statistics[0][1]})"
        elif samples:
            text += f" (worst of {len(samples)})"
        if missed(spec, value):
            text += " missed"
        cells.append(text)
    return cells


def command_text(folders):
    if [Path(folder).resolve() for folder in folders] == [(ROOT / DEFAULT_SPEC).resolve()]:
        return f"The values are from ``signoff run {CONFIG}``, read from ``{DEFAULT_SPEC}``."
    listed = ", ".join(f"``{folder}``" for folder in folders)
    return (f"The rows are judged by ``signoff run {CONFIG}``. These values were read from {listed}, "
            "not from the spec folder of one such run.")


def results_table(config, data, folders):
    corners = [corner["name"] for corner in config["corner"]]
    listed = ", ".join(str(folder) for folder in folders)
    lines = [
        f".. generated by `make datasheet` from {listed} by model/datasheet.py; do not edit",
        "",
        "Results",
        "=======",
        "",
        command_text(folders),
        "Rows of the bench model are figures of the fitted channel model. Every other bench simulates the",
        "extracted core (capacitance only) with the supply filter, the followers, the three OTAs, the loop network and the bias on",
        "the schematic. A corner shows the worst value there, over the samples for a row with samples",
        "unless the row limits a statistic of them. \"not run\" marks a corner that the data holds no value",
        "for, \"n/a\" a corner that the row does not cover, and \"missed\" a value outside the limit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        *[f"     - {corner}" for corner in corners],
        "     - Source",
    ]
    for spec in config["spec"]:
        cells = row_cells(spec, corners, data.row_values(spec["name"]))
        lines += [f"   * - {row_label(spec)}", f"     - {limit_text(spec)}",
                  *[f"     - {cell}" for cell in cells], f"     - {source_of(bench_of(spec))}"]
    known = {spec["name"] for spec in config["spec"]}
    unknown = sorted({row for row, _ in data.values} - known)
    if unknown:
        raise DatasheetError(f"values.csv in {data.where()} holds rows the configuration lacks: {', '.join(unknown)}")
    return "\n".join(lines) + "\n"


# MODEL PARAMETERS
MODEL_FIGURES = [
    ("tia_av", "TIA Av", "{:.1f}"),
    ("tia_ro_ohm", "TIA Ro (Ohm)", "{:.0f}"),
    ("tia_rf_ohm", "Rf (Ohm)", "{:.0f}"),
    ("tia_cx_ff", "Cx, input node (fF)", "{:.0f}"),
    ("tia_ci_ff", "Ci, without photodiode and pad (fF)", "{:.0f}"),
    ("tia_co_ff", "Cy, output node (fF)", "{:.0f}"),
    ("tia_cm_ff", "Cm (fF)", "{:.1f}"),
    ("tia_q", "TIA Q", "{:.3f}"),
    ("tia_bw_ghz", "TIA bandwidth (GHz)", "{:.3f}"),
    ("sackinger_pct", "TIA against the transimpedance limit (%)", "{:.0f}"),
    ("pair_gain", "pair gain", "{:.2f}"),
    ("pair_pole_ghz", "pair pole (GHz)", "{:.2f}"),
    ("follower_gain", "follower gain", "{:.3f}"),
    ("follower_pole_ghz", "follower pole (GHz)", "{:.2f}"),
    ("offset_corner_khz", "offset loop corner (kHz)", "{:.0f}"),
    ("drop_corner_khz", "drop loop corner, common mode (kHz)", "{:.0f}"),
    ("output_corner_khz", "output loop corner (kHz)", "{:.0f}"),
    ("model_bw_ghz", "model bandwidth (GHz)", "{:.3f}"),
    ("channel_bw_ghz", "channel bandwidth, extracted core (GHz)", "{:.3f}"),
    ("model_in_noise_na", "model input noise, 1 MHz to 1 GHz (nA)", "{:.0f}"),
    ("model_out_noise_1ghz_mv", "model output noise, 1 MHz to 1 GHz (mV rms)", "{:.3f}"),
    ("model_out_noise_mv", "model output noise, 1 MHz to 10 GHz (mV rms)", "{:.3f}"),
    ("channel_out_noise_mv", "channel output noise, 1 MHz to 10 GHz (mV rms)", "{:.3f}"),
    ("ideal_swing_mv", "ideal swing, zt times 20 uA (mV)", "{:.1f}"),
    ("isi_pct", "eye closure by ISI (%)", "{:.1f}"),
    ("offset_pct", "eye closure by offset (%)", "{:.1f}"),
    ("noise_pct", "eye closure by noise to 10 GHz, 7 sigma each side (%)", "{:.1f}"),
    ("eye_pct", "eye (%)", "{:.1f}"),
    ("eye_1ghz_pct", "eye with the noise to 1 GHz alone (%)", "{:.1f}"),
    ("in_v", "in, operating point (V)", "{:.3f}"),
    ("out_cm_v", "outp and outn, common mode (V)", "{:.3f}"),
    ("supply_ma", "supply current, 10 uA of light (mA)", "{:.2f}"),
]


def model_table(data, corners):
    columns = {}
    for corner in corners:
        path = data.file("model", corner, "model.json")
        summary = read_summary(path)
        columns[corner] = [fmt.format(summary_number(summary, path, "figures", key))
                           for key, _, fmt in MODEL_FIGURES]
    lines = [
        f".. generated by `make datasheet` from {data.where()} by model/datasheet.py; do not edit",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        *[f"     - {corner}" for corner in corners],
    ]
    for k, (_, label, _) in enumerate(MODEL_FIGURES):
        lines += [f"   * - {label}", *[f"     - {columns[corner][k]}" for corner in corners]]
    return "\n".join(lines) + "\n"


# RUN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.datasheet")
    parser.add_argument("spec", nargs="*", default=[str(DEFAULT_SPEC)],
                        help=f"spec folders of signoff runs (default {DEFAULT_SPEC})")
    parser.add_argument("--out", default=str(ROOT / DOC), help="folder for the curves and the table")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if not out.is_dir():
            raise DatasheetError(f"{out}: output folder not found")
        config = load_config(ROOT / CONFIG)
        corners = [corner["name"] for corner in config["corner"]]
        data = SpecData(args.spec)
        outputs = {
            "datasheet_results.rst": results_table(config, data, args.spec).encode(),
            "datasheet_model.rst": model_table(data, corners).encode(),
            "datasheet_zt.png": plot_zt(data, corners),
            "datasheet_noise.png": plot_noise(data, corners),
            "datasheet_eye.png": plot_eye(data, config),
            "datasheet_mismatch.png": plot_mismatch(data, config),
            "datasheet_startup.png": plot_startup(data, corners),
        }
    except (DatasheetError, ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # nothing is written until every input has been read, so a failed run leaves the old set whole
    for name, content in outputs.items():
        (out / name).write_bytes(content)
        print(f"wrote {out / name} ({len(content) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

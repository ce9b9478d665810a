import math
from pathlib import Path

import numpy as np


# NGSPICE OUTPUT
def _number(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        raise ValueError(f"{path}:{line_number}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}:{line_number}: {token!r} is not finite")
    return value


def _check_rows(rows, columns, path):
    if not rows:
        raise ValueError(f"{path}: no data rows")
    expected = columns if columns is not None else len(rows[0][1])
    for line_number, values in rows:
        if len(values) != expected:
            raise ValueError(f"{path}:{line_number}: {len(values)} columns, expected {expected} "
                             "(row cut short or garbled)")
    return np.array([values for _, values in rows], dtype=float)


def _read_print(lines, path, columns):
    # print pages repeat their header; a wide print is split into column blocks
    blocks = {}
    order = []
    header = None
    for line_number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or set(line.strip()) <= {"-"}:
            continue
        if fields[0] == "Index":
            header = tuple(fields)
            if header not in blocks:
                blocks[header] = []
                order.append(header)
            continue
        if header is None or not fields[0].isdigit():
            continue
        values = [_number(token, path, line_number)
                  for token in line.replace(",", " ").split()[1:]]
        if len(values) < len(header) - 1:
            raise ValueError(f"{path}:{line_number}: {len(values)} values under {len(header) - 1} "
                             "headings (row cut short)")
        blocks[header].append((line_number, [int(fields[0])] + values))
    if not order:
        raise ValueError(f"{path}: no data rows")

    parts = []
    for k, key in enumerate(order):
        table = _check_rows(blocks[key], None, path)
        if not np.array_equal(table[:, 0], np.arange(len(table))):
            raise ValueError(f"{path}: print index of block {k + 1} is not continuous")
        parts.append(table[:, 1:] if k == 0 else table[:, 2:])
    if len({len(part) for part in parts}) != 1:
        raise ValueError(f"{path}: print blocks have different lengths")
    table = np.hstack(parts)
    if columns is not None and table.shape[1] != columns:
        raise ValueError(f"{path}: {table.shape[1]} columns, expected {columns}")
    return table


def _read_values(lines, path, columns):
    values = []
    for line_number, line in enumerate(lines, 1):
        if " = " not in line:
            continue
        name, text = line.split(" = ", 1)
        values += [_number(token, path, line_number) for token in text.replace(",", " ").split()]
    return _check_rows([(1, values)], columns, path)


def read_complete_text(path, what="file"):
    """The text of a file that must exist, hold something and end in a newline."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: {what} not found")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line has no newline, the file is truncated")
    return text


def read_ngspice_table(path, columns=None):
    path = Path(path)
    lines = read_complete_text(path, "ngspice output").splitlines()

    if any(line.split()[:1] == ["Index"] for line in lines):
        return _read_print(lines, path, columns)
    if any(" = " in line for line in lines):
        return _read_values(lines, path, columns)

    # wrdata
    rows = []
    for line_number, line in enumerate(lines, 1):
        if line.strip():
            rows.append((line_number, [_number(token, path, line_number) for token in line.split()]))
    return _check_rows(rows, columns, path)


# FREQUENCY RESPONSE
def _response(f, h):
    f = np.asarray(f, dtype=float)
    h = np.asarray(h)
    if f.ndim != 1 or f.shape != h.shape or len(f) < 2:
        raise ValueError("frequency and response must be 1-D arrays of the same length, at least 2 points")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(h)):
        raise ValueError("frequency response contains non-finite values")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    return f, h


def bandwidth_3db(f, h):
    f, h = _response(f, h)
    gain_db = 20 * np.log10(np.abs(h))
    limit = gain_db[0] - 10 * math.log10(2)
    below = np.nonzero(gain_db < limit)[0]
    if len(below) == 0:
        raise ValueError(f"response never falls 3 dB below its low-frequency value up to {f[-1]:.4g} Hz")
    k = below[0]
    if k == 0:
        raise ValueError("response starts below its own low-frequency value")
    fraction = (limit - gain_db[k - 1]) / (gain_db[k] - gain_db[k - 1])
    return float(10 ** (math.log10(f[k - 1]) + fraction * (math.log10(f[k]) - math.log10(f[k - 1]))))


def peaking_db(f, h, reference=10e6):
    f, h = _response(f, h)
    if not f[0] <= reference <= f[-1]:
        raise ValueError(f"response does not cover the {reference:.4g} Hz reference")
    gain_db = 20 * np.log10(np.abs(h))
    reference_db = np.interp(math.log10(reference), np.log10(f), gain_db)
    return float(max(0.0, gain_db.max() - reference_db))


def fit_second_order(f, h):
    """Zg0, f0 and Q of Zg0 / (1 + s/(w0 Q) + s^2/w0^2) fitted to f and h.

    A complex h is fitted through its linear form h = Zg0 - b1 s h - b2 s^2 h. A real h is taken
    as the magnitude and 1/|h|^2 is fitted as a polynomial in w^2, which loses the sign of Zg0."""
    f, h = _response(f, h)
    # frequencies normalised to their geometric mean to keep the least squares well conditioned
    scale = 2 * math.pi * math.exp(np.mean(np.log(f)))
    omega = 2 * math.pi * f / scale
    if np.iscomplexobj(h):
        s = 1j * omega
        weight = 1 / np.abs(h)
        matrix = np.column_stack([np.ones_like(s), -s * h, -s ** 2 * h]) * weight[:, None]
        target = h * weight
        matrix = np.vstack([matrix.real, matrix.imag])
        target = np.concatenate([target.real, target.imag])
        (zg0, b1, b2), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    else:
        x = omega ** 2
        inverse = 1 / np.abs(h) ** 2
        matrix = np.column_stack([np.ones_like(x), x, x ** 2]) / inverse[:, None]
        (c0, c1, c2), *_ = np.linalg.lstsq(matrix, np.ones_like(x), rcond=None)
        if c0 <= 0 or c2 <= 0:
            raise ValueError("magnitude is not that of a second-order low-pass")
        zg0 = 1 / math.sqrt(c0)
        b2 = math.sqrt(c2 / c0)
        b1 = math.sqrt(max(c1 / c0 + 2 * b2, 0.0))
    b1, b2 = b1 / scale, b2 / scale ** 2
    if b2 <= 0 or b1 <= 0:
        raise ValueError("fitted response is not a stable second-order low-pass")
    return {"zg0": float(zg0), "f0": float(1 / (2 * math.pi * math.sqrt(b2))), "q": float(math.sqrt(b2) / b1)}


# CORNERS
def worst_corner(figures, kind):
    items = list(figures.items()) if isinstance(figures, dict) else list(figures)
    if not items:
        raise ValueError("no corners given")
    for name, value in items:
        if value is None or not math.isfinite(value):
            raise ValueError(f"corner {name} has no figure")
    if kind == "min":
        return min(items, key=lambda item: item[1])
    if kind == "max":
        return max(items, key=lambda item: item[1])
    raise ValueError(f"limit kind must be 'min' or 'max', not {kind!r}")

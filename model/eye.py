"""Inner eye of a sampled NRZ waveform, and the PRBS7 eye of the channel model."""
import numpy as np


def waveform(time, value, bits):
    """time, value and bits as arrays, or ValueError for a waveform that no eye can be read from."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("non-finite waveform")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time must increase")
    return time, value, bits


def eye_height(time, value, bits, bit_time, first_bit_start, skip_bits, phases=64,
               threshold=None):
    """Largest inner eye height over sampling phases.

    With a threshold, the height is taken about that fixed decision level: twice the smaller
    of the lowest one's distance above it and the highest zero's distance below it. An offset
    then closes the eye as it would for a limiting amplifier that decides at that level.

    The sampling instant of bit k is first_bit_start + k * bit_time + phase, with the phase
    swept over two bit times so that a channel delay of up to one bit is found. Bits before
    skip_bits are left out (the start-up of the pattern). Returns (height, phase); the height
    is negative when the eye is closed or the polarity is wrong.
    """
    time, value, bits = waveform(time, value, bits)
    if skip_bits >= len(bits):
        raise ValueError("no bits left after skip_bits")
    index = np.arange(skip_bits, len(bits))
    ones = bits[index] == 1
    if ones.all() or (~ones).all():
        raise ValueError("the sequence needs both levels")

    best_height = -np.inf
    best_phase = 0.0
    for phase in np.linspace(0.0, 2 * bit_time, 2 * phases, endpoint=False):
        instants = first_bit_start + index * bit_time + phase
        if instants[-1] > time[-1] or instants[0] < time[0]:
            raise ValueError("the waveform does not cover every sampled bit")
        samples = np.interp(instants, time, value)
        if threshold is None:
            height = samples[ones].min() - samples[~ones].max()
        else:
            height = 2 * min(samples[ones].min() - threshold, threshold - samples[~ones].max())
        if height > best_height:
            best_height, best_phase = height, phase
    return best_height, best_phase


# PATTERN
def prbs7(length, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) from an all-ones register, as an integer array of 0 and 1."""
    if length < 0:
        raise ValueError("length must not be negative")
    if not 0 < seed <= 0x7F:
        raise ValueError("the seed must be a nonzero 7-bit value")
    state = seed
    bits = np.empty(length, dtype=int)
    for index in range(length):
        bits[index] = state & 1
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return bits


def _steps(name, duration, step, least):
    ratio = duration / step
    count = int(round(ratio))
    if not np.isfinite(ratio) or abs(ratio - count) > 1e-9 * max(abs(ratio), 1.0):
        raise ValueError("%s must be a whole number of grid steps" % name)
    if count < least:
        raise ValueError("%s must span at least %d grid steps" % (name, least))
    return count


def nrz_current(bits, bit_time, edge, step, low, high, lead):
    """Photocurrent of an NRZ pattern with linear edges on a uniform grid.

    The current rests at the mean of the two levels until lead, then every bit begins with an
    edge of its own from the previous level. Three bit times at the last level follow the
    pattern because the eye search samples up to two bits late. Returns (time, current).
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("the pattern must be a non-empty sequence of bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("the pattern may contain only 0 and 1")
    if not (np.isfinite(step) and step > 0):
        raise ValueError("step must be positive")
    if not (np.isfinite(low) and np.isfinite(high)):
        raise ValueError("the levels must be finite")
    per_bit = _steps("bit_time", bit_time, step, 1)
    per_edge = _steps("edge", edge, step, 1)
    before = _steps("lead", lead, step, 0)
    if per_edge > per_bit:
        raise ValueError("the edge must not be longer than a bit")

    mean = (low + high) / 2
    levels = np.where(bits == 1, high, low).astype(float)
    previous = np.concatenate(([mean], levels[:-1]))
    fraction = np.minimum(np.arange(per_bit) / per_edge, 1.0)
    pattern = previous[:, None] + (levels - previous)[:, None] * fraction[None, :]

    tail = np.full(3 * per_bit + 1, levels[-1])
    current = np.concatenate((np.full(before, mean), pattern.ravel(), tail))
    time = np.arange(current.size) * step
    return time, current


# CHANNEL RESPONSE
def modes(gain, zeros, poles):
    """Partial fractions of H(s) = gain * prod(s - z) / prod(s - p).

    Returns (residues, poles, direct), so that H(s) = direct + sum(r / (s - p)).
    """
    zeros = np.atleast_1d(np.asarray(zeros, dtype=complex))
    poles = np.atleast_1d(np.asarray(poles, dtype=complex))
    if np.iscomplexobj(gain) and np.imag(gain) != 0:
        raise ValueError("the gain must be real")
    gain = float(np.real(gain))
    if zeros.ndim != 1 or poles.ndim != 1:
        raise ValueError("zeros and poles must be flat lists")
    if not (np.isfinite(gain) and np.all(np.isfinite(zeros)) and np.all(np.isfinite(poles))):
        raise ValueError("gain, zeros and poles must be finite")
    if zeros.size > poles.size:
        raise ValueError("H(s) must be proper (no more zeros than poles)")
    if np.any(poles.real >= 0):
        raise ValueError("every pole must lie in the left half plane")
    for values, name in ((zeros, "zeros"), (poles, "poles")):
        if not _closed_under_conjugation(values):
            raise ValueError("the %s must come in conjugate pairs" % name)

    residues = np.empty(poles.size, dtype=complex)
    for index, pole in enumerate(poles):
        others = np.delete(poles, index)
        spacing = np.abs(pole - others)
        if np.any(spacing < 1e-9 * np.maximum(abs(pole), np.abs(others))):
            raise ValueError("repeated pole near %s rad/s" % pole)
        residues[index] = gain * np.prod(pole - zeros) / np.prod(pole - others)
    direct = gain if zeros.size == poles.size else 0.0
    return residues, poles, direct


def _closed_under_conjugation(values):
    remaining = list(values)
    while remaining:
        value = remaining.pop()
        scale = max(abs(value), np.finfo(float).tiny)
        if abs(value.imag) <= 1e-9 * scale:
            continue
        distance = [abs(other - np.conj(value)) for other in remaining]
        if not distance or min(distance) > 1e-9 * scale:
            return False
        remaining.pop(int(np.argmin(distance)))
    return True


def _hold_weights(x):
    """(exp(x) - 1) / x and (exp(x) - 1 - x) / x^2, with a series near zero."""
    x = np.asarray(x, dtype=complex)
    first = np.empty_like(x)
    second = np.empty_like(x)
    small = np.abs(x) < 0.5
    near = x[small]
    term = np.ones_like(near)
    sum_first = np.zeros_like(near)
    sum_second = np.zeros_like(near)
    for order in range(24):
        sum_first += term / (order + 1)
        sum_second += term / ((order + 1) * (order + 2))
        term = term * near / (order + 1)
    first[small] = sum_first
    second[small] = sum_second
    far = x[~small]
    first[~small] = (np.exp(far) - 1) / far
    second[~small] = (np.exp(far) - 1 - far) / far**2
    return first, second


def simulate(residues, poles, direct, time, u):
    """Output of direct + sum(r / (s - p)) for an input that is linear between grid points.

    The state starts at rest at time[0]. Each mode is stepped with its exact first-order-hold
    update, evaluated for all samples at once by a doubling scan.
    """
    residues = np.atleast_1d(np.asarray(residues, dtype=complex))
    poles = np.atleast_1d(np.asarray(poles, dtype=complex))
    time = np.asarray(time, dtype=float)
    u = np.asarray(u, dtype=float)
    direct = float(direct)
    if residues.shape != poles.shape or residues.ndim != 1:
        raise ValueError("residues and poles must be flat and of equal length")
    if time.ndim != 1 or time.shape != u.shape or time.size < 2:
        raise ValueError("time and u must be one-dimensional and of equal length")
    finite = (np.all(np.isfinite(residues)) and np.all(np.isfinite(poles))
              and np.isfinite(direct) and np.all(np.isfinite(time)) and np.all(np.isfinite(u)))
    if not finite:
        raise ValueError("non-finite input to simulate")
    if np.any(poles.real >= 0):
        raise ValueError("every pole must lie in the left half plane")
    step = (time[-1] - time[0]) / (time.size - 1)
    if not step > 0 or np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise ValueError("time must be a uniform increasing grid")

    first, second = _hold_weights(poles * step)
    output = direct * u
    for residue, pole, weight_first, weight_second in zip(residues, poles, first, second):
        now = step * (weight_first - weight_second)
        later = step * weight_second
        drive = now * u[:-1] + later * u[1:]
        state = np.zeros(time.size, dtype=complex)
        state[1:] = _decay_scan(drive, pole * step)
        output += (residue * state).real
    return output


def _decay_scan(drive, x):
    """s[n] = exp(x) s[n-1] + drive[n] from s[-1] = 0, in log2(n) vector steps.

    The factor exp(x * span) is taken directly, because repeated squaring of exp(x) doubles
    its rounding error at every step. Spans whose factor falls below 1e-32 add nothing.
    """
    state = drive.astype(complex)
    span = 1
    while span < state.size:
        factor = np.exp(x * span)
        if abs(factor) < 1e-32:
            break
        state[span:] += factor * state[:-span]
        span *= 2
    return state


# EYE BUDGET
def eye_closures(time, value, bits, bit_time, first_bit_start, skip_bits, ideal_swing, offset,
                 sigma, k_sigma=7.0):
    """Vertical eye opening and its closures, in percent of the ideal swing.

    The inner eye is taken about a 0 V decision level at the best phase, first without and
    then with the output offset. The noise closes it by k_sigma sigma on either side, so
    eye_pct = 100 - isi_pct - offset_pct - noise_pct.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    numbers = (ideal_swing, offset, sigma, k_sigma, bit_time, first_bit_start)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))
            and np.all(np.isfinite(numbers))):
        raise ValueError("non-finite input to eye_closures")
    if ideal_swing <= 0:
        raise ValueError("ideal_swing must be positive")
    if sigma < 0 or k_sigma < 0:
        raise ValueError("sigma and k_sigma must not be negative")
    if len(bits) == 0:
        raise ValueError("empty bit pattern")

    clean, _ = eye_height(time, value, bits, bit_time, first_bit_start, skip_bits, threshold=0.0)
    shifted, phase = eye_height(time, value + offset, bits, bit_time, first_bit_start, skip_bits,
                                threshold=0.0)
    noise = 2 * k_sigma * sigma
    return {
        "isi_pct": float(100 * (1 - clean / ideal_swing)),
        "offset_pct": float(100 * (clean - shifted) / ideal_swing),
        "noise_pct": float(100 * noise / ideal_swing),
        "eye_pct": float(100 * (shifted - noise) / ideal_swing),
        "phase_s": float(phase),
        "height_v": float(shifted),
    }


# NOISE
def noise_rms(f, density):
    """Root of the trapezoidal integral of a one-sided density over frequency."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape:
        raise ValueError("f and density must be one-dimensional and of equal length")
    if f.size < 2:
        raise ValueError("at least two frequency points are needed")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise ValueError("non-finite frequency or density")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise ValueError("a density cannot be negative")
    return float(np.sqrt(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(f))))


# PULSE WIDTH
def _crossing(time, value, start, stop, threshold):
    """Time at which value passes threshold between samples start and stop (adjacent)."""
    below, above = value[start] - threshold, value[stop] - threshold
    return time[start] + (time[stop] - time[start]) * below / (below - above)


def pulse_width_distortion(time, value, bits, bit_time, first_bit_start, skip_bits, phase,
                           threshold=0.0):
    """Mean width of the isolated ones (0 1 0) at the decision level, less one bit time.

    Each isolated one is found about its eye centre first_bit_start + k * bit_time + phase, the
    phase that eye_height returns. Its width runs from the crossing up before its highest sample
    within half a bit of the centre to the crossing down after it. Both crossings must lie
    within 1.5 bit times of the centre, so a one that never passes the decision level, or that
    merges with its neighbours, raises ValueError. Returns (mean, widths) in bit times, the mean
    signed and positive for ones that are too wide.
    """
    time, value, bits = waveform(time, value, bits)
    if not (np.isfinite(bit_time) and bit_time > 0):
        raise ValueError("bit_time must be positive")

    index = np.arange(max(skip_bits, 1), len(bits) - 1)
    isolated = index[(bits[index - 1] == 0) & (bits[index] == 1) & (bits[index + 1] == 0)]
    if isolated.size == 0:
        raise ValueError("the pattern has no isolated one after skip_bits")

    widths = []
    for bit in isolated:
        centre = first_bit_start + bit * bit_time + phase
        first, last = centre - 1.5 * bit_time, centre + 1.5 * bit_time
        if first < time[0] or last > time[-1]:
            raise ValueError("the waveform does not cover the isolated one at bit %d" % bit)
        inside = np.flatnonzero((time >= first) & (time <= last))
        near = inside[np.abs(time[inside] - centre) <= 0.5 * bit_time]
        if near.size == 0:
            raise ValueError("no sample within half a bit of the one at bit %d" % bit)
        peak = near[np.argmax(value[near])]
        if value[peak] <= threshold:
            raise ValueError("the isolated one at bit %d never crosses the decision level" % bit)

        up = peak
        while up > inside[0] and value[up - 1] > threshold:
            up -= 1
        down = peak
        while down < inside[-1] and value[down + 1] > threshold:
            down += 1
        if up == inside[0] or down == inside[-1]:
            raise ValueError("the isolated one at bit %d has no crossing within 1.5 bits" % bit)
        rise = _crossing(time, value, up - 1, up, threshold)
        fall = _crossing(time, value, down, down + 1, threshold)
        widths.append((fall - rise) / bit_time)

    widths = np.array(widths)
    return float(widths.mean() - 1.0), widths

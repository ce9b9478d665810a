"""Inner eye height of a sampled NRZ waveform with a known bit sequence."""
import numpy as np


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
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be one-dimensional and of equal length")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time must increase")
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

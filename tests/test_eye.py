import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from gen_prbs7 import prbs7, pwl_points  # noqa: E402
from model.eye import eye_height  # noqa: E402

BIT = 800e-12
START = 2e-9


def nrz(bits, amplitude, offset=0.0, delay=0.0, tau=0.0, points=40):
    """Bit stream with levels +-amplitude, an optional one-pole response and a delay.

    Three more bits follow the stream, because the phase sweep samples up to two bits late.
    """
    bits = list(bits) + list(bits[:3])
    time = np.arange(len(bits) * points) * BIT / points
    ideal = np.repeat(np.where(np.asarray(bits) > 0, amplitude, -amplitude), points)
    out = ideal.copy()
    if tau > 0:
        alpha = 1 - np.exp(-(BIT / points) / tau)
        for k in range(1, len(out)):
            out[k] = out[k - 1] + alpha * (ideal[k] - out[k - 1])
    return time + START + delay, out + offset


# KNOWN ANSWERS
def test_clean_stream_gives_twice_the_amplitude():
    bits = prbs7(127) * 2
    time, value = nrz(bits, 0.01, delay=300e-12)
    height, _ = eye_height(time, value, bits, BIT, START, skip_bits=10)
    assert height == pytest.approx(0.02, rel=0.02)


def test_slow_response_closes_the_eye_by_the_known_amount():
    # One pole at a third of a bit: an isolated bit reaches 1 - 2 exp(-T/tau) of its level
    tau = BIT / 3
    bits = prbs7(127) * 2
    time, value = nrz(bits, 0.01, tau=tau)
    height, _ = eye_height(time, value, bits, BIT, START, skip_bits=10)
    expected = 0.02 * (1 - 2 * np.exp(-BIT / tau))
    assert height == pytest.approx(expected, rel=0.05)
    assert height < 0.019


def test_offset_closes_the_eye_about_a_fixed_threshold():
    bits = prbs7(127) * 2
    time, value = nrz(bits, 0.01, offset=0.004)
    free, _ = eye_height(time, value, bits, BIT, START, skip_bits=10)
    fixed, _ = eye_height(time, value, bits, BIT, START, skip_bits=10, threshold=0.0)
    assert free == pytest.approx(0.02, rel=0.02)
    assert fixed == pytest.approx(0.012, rel=0.03)


def test_swapped_polarity_reads_negative():
    bits = prbs7(127) * 2
    time, value = nrz(bits, 0.01)
    height, _ = eye_height(time, -value, bits, BIT, START, skip_bits=10)
    assert height < -0.015


# BAD INPUT
def test_waveform_that_stops_early_fails():
    bits = prbs7(127) * 2
    time, value = nrz(bits, 0.01)
    keep = time < time[-1] / 2
    with pytest.raises(ValueError):
        eye_height(time[keep], value[keep], bits, BIT, START, skip_bits=10)


def test_time_that_does_not_increase_fails():
    bits = prbs7(127) * 2
    time, value = nrz(bits, 0.01)
    time[100] = time[99]
    with pytest.raises(ValueError):
        eye_height(time, value, bits, BIT, START, skip_bits=10)


# PATTERN
def test_prbs7_is_a_maximal_sequence():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    runs = "".join(map(str, bits))
    assert "1111111" in runs and "11111111" not in runs and "0000000" not in runs


def test_pattern_starts_at_its_mean_and_keeps_time_order():
    points = pwl_points(prbs7(127))
    assert points[0][1] == pytest.approx(10e-6)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))

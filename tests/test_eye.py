import sys
from decimal import Decimal, localcontext
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gen_prbs7  # noqa: E402
from gen_prbs7 import prbs7, pwl_points  # noqa: E402
from model import eye  # noqa: E402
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


# LONG PATTERN
def test_model_prbs7_matches_the_bench_generator():
    assert list(eye.prbs7(600)) == gen_prbs7.prbs7(600)
    assert list(eye.prbs7(50, seed=0x35)) == gen_prbs7.prbs7(50, seed=0x35)


def test_current_holds_the_mean_then_ramps_between_levels():
    step = 12.5e-12
    lead = 100e-12
    time, current = eye.nrz_current([1, 1, 0, 1], BIT, 50e-12, step, 0.0, 20e-6, lead)

    def at(instant):
        return current[int(round(instant / step))]

    assert time[1] - time[0] == pytest.approx(step)
    assert np.allclose(np.diff(time), step, rtol=1e-9)
    assert np.all(current[: int(round(lead / step)) + 1] == 10e-6)
    assert at(lead + 25e-12) == pytest.approx(15e-6)
    assert at(lead + 50e-12) == pytest.approx(20e-6)
    assert at(lead + BIT) == pytest.approx(20e-6)
    assert at(lead + 2 * BIT) == pytest.approx(20e-6)
    assert at(lead + 2 * BIT + 12.5e-12) == pytest.approx(15e-6)
    assert at(lead + 2 * BIT + 50e-12) == pytest.approx(0.0, abs=1e-18)
    assert at(lead + 3 * BIT + 37.5e-12) == pytest.approx(15e-6)
    assert time[-1] >= lead + 7 * BIT - 1e-18
    assert np.all(current[-3 * 64:] == 20e-6)


def test_current_grid_must_hold_every_edge():
    with pytest.raises(ValueError):
        eye.nrz_current([1, 0], BIT, 50e-12, 20e-12, 0.0, 20e-6, 0.0)
    with pytest.raises(ValueError):
        eye.nrz_current([1, 0], BIT, 50e-12, 12.5e-12, 0.0, 20e-6, 30e-12)
    with pytest.raises(ValueError):
        eye.nrz_current([1, 0], BIT, 2 * BIT, 12.5e-12, 0.0, 20e-6, 0.0)


# PARTIAL FRACTIONS
def test_modes_of_a_known_second_order_function():
    # 2 (s + 3) / ((s + 1) (s + 2)) = 4 / (s + 1) - 2 / (s + 2)
    residues, poles, direct = eye.modes(2.0, [-3.0], [-1.0, -2.0])
    assert residues == pytest.approx([4.0, -2.0])
    assert poles == pytest.approx([-1.0, -2.0])
    assert direct == 0.0

    # (s + 3) / (s + 1) = 1 + 2 / (s + 1)
    residues, _, direct = eye.modes(1.0, [-3.0], [-1.0])
    assert residues == pytest.approx([2.0])
    assert direct == 1.0


def test_modes_of_a_complex_pair():
    # w^2 / ((s - p) (s - p*)) has the residue w^2 / (p - p*) = -j w^2 / (2 wd) at p
    omega = 2 * np.pi * 1e9
    damping = omega / np.sqrt(2)
    pole = complex(-damping, damping)
    residues, _, direct = eye.modes(omega**2, [], [pole, pole.conjugate()])
    assert residues[0] == pytest.approx(-1j * omega**2 / (2 * damping), rel=1e-12)
    assert residues[1] == pytest.approx(np.conj(residues[0]), rel=1e-12)
    assert direct == 0.0

    probe = 2j * omega
    rebuilt = np.sum(residues / (probe - np.array([pole, pole.conjugate()])))
    assert rebuilt == pytest.approx(omega**2 / ((probe - pole) * (probe - pole.conjugate())))


def test_modes_refuses_what_it_cannot_expand():
    with pytest.raises(ValueError):
        eye.modes(1.0, [-1.0, -2.0], [-3.0])
    with pytest.raises(ValueError):
        eye.modes(1.0, [], [-1e9, -1e9 * (1 + 1e-12)])
    with pytest.raises(ValueError):
        eye.modes(1.0, [], [-1e9, 2e8])
    with pytest.raises(ValueError):
        eye.modes(1.0, [], [-1e9, 0.0])
    with pytest.raises(ValueError):
        eye.modes(1.0, [], [complex(-1e9, 1e9), -2e9])
    with pytest.raises(ValueError):
        eye.modes(1.0, [], [-1e9, np.nan])


# TIME RESPONSE
def test_low_pass_follows_the_ramp_step_exactly():
    omega = 2 * np.pi * 1e9
    step = 10e-12
    start, rise = 100e-12, 50e-12
    time = np.arange(2000) * step
    u = np.clip((time - start) / rise, 0.0, 1.0)
    residues, poles, direct = eye.modes(omega, [], [-omega])
    output = eye.simulate(residues, poles, direct, time, u)

    def ramp(age):
        return np.where(age > 0, age - (1 - np.exp(-omega * age)) / omega, 0.0)

    expected = (ramp(time - start) - ramp(time - start - rise)) / rise
    assert np.max(np.abs(output - expected)) < 1e-9
    assert output[-1] == pytest.approx(1.0, rel=1e-9)


def test_butterworth_pair_step_response_is_exact():
    omega = 2 * np.pi * 1e9
    quality = 0.707
    decay = omega / (2 * quality)
    ringing = omega * np.sqrt(1 - 1 / (4 * quality**2))
    time = np.arange(4000) * 5e-12
    u = np.ones_like(time)
    residues, poles, direct = eye.modes(omega**2, [], [complex(-decay, ringing),
                                                       complex(-decay, -ringing)])
    output = eye.simulate(residues, poles, direct, time, u)

    expected = 1 - np.exp(-decay * time) * (np.cos(ringing * time)
                                            + decay / ringing * np.sin(ringing * time))
    assert np.max(np.abs(output - expected)) < 1e-9
    assert output.max() == pytest.approx(1 + np.exp(-np.pi * decay / ringing), rel=1e-5)


def test_high_pass_step_response_decays_from_one():
    omega = 2 * np.pi * 200e6
    time = np.arange(3000) * 10e-12
    residues, poles, direct = eye.modes(1.0, [0.0], [-omega])
    assert direct == 1.0 and residues[0] == pytest.approx(-omega)
    output = eye.simulate(residues, poles, direct, time, np.ones_like(time))
    assert np.max(np.abs(output - np.exp(-omega * time))) < 1e-9


def test_scan_agrees_with_the_sample_by_sample_update():
    rng = np.random.default_rng(7)
    step = 12.5e-12
    time = np.arange(3000) * step
    u = rng.standard_normal(time.size)
    omega = 2 * np.pi * 1e9
    poles = [-0.3 * omega, complex(-omega, 2 * omega), complex(-omega, -2 * omega), -4 * omega]
    zeros = [-2 * omega, 0.5 * omega]
    gain = np.prod(np.abs(poles)) / np.prod(np.abs(zeros))
    residues, poles, direct = eye.modes(gain, zeros, poles)
    output = eye.simulate(residues, poles, direct, time, u)

    # Poles stay above 0.02 / step, where the plain weight formulas keep their precision
    expected = direct * u
    for residue, pole in zip(residues, poles):
        decay = np.exp(pole * step)
        now_and_later = (decay - 1) / pole
        later = (decay - 1 - pole * step) / (pole**2 * step)
        state, states = 0.0, [0.0]
        for index in range(time.size - 1):
            state = decay * state + (now_and_later - later) * u[index] + later * u[index + 1]
            states.append(state)
        expected = expected + (residue * np.array(states)).real
    assert np.max(np.abs(output - expected)) < 1e-9 * np.max(np.abs(expected))


def test_slow_pole_agrees_with_a_decimal_reference():
    rng = np.random.default_rng(11)
    step = 12.5e-12
    omega = 1e5
    time = np.arange(2000) * step
    u = rng.standard_normal(time.size)
    output = eye.simulate(*eye.modes(omega, [], [-omega]), time, u)

    with localcontext() as context:
        context.prec = 50
        x = Decimal(-omega) * Decimal(step)
        decay = x.exp()
        now_and_later = (decay - 1) / x
        later = (decay - 1 - x) / (x * x)
        state, expected = Decimal(0), [0.0]
        for index in range(time.size - 1):
            state = (decay * state + (now_and_later - later) * Decimal(u[index])
                     + later * Decimal(u[index + 1]))
            expected.append(float(state * Decimal(step) * Decimal(omega)))
    expected = np.array(expected)
    assert np.max(np.abs(output - expected)) < 1e-9 * np.max(np.abs(expected))


def test_full_length_pattern_settles_to_the_dc_gain():
    bits = np.concatenate((eye.prbs7(127 * 100), np.ones(60, dtype=int)))
    time, current = eye.nrz_current(bits, BIT, 50e-12, BIT / 64, 0.0, 20e-6, 20e-9)
    omega = 2 * np.pi * 1e9
    poles = [-0.7 * omega, complex(-0.5 * omega, 0.9 * omega), complex(-0.5 * omega, -0.9 * omega),
             complex(-2 * omega, omega), complex(-2 * omega, -omega)]
    zeros = [-3 * omega]
    gain = 5000.0 * np.prod(np.abs(poles)) / (3 * omega)    # 5 kOhm at DC
    output = eye.simulate(*eye.modes(gain, zeros, poles), time, current)

    assert output.size == time.size
    assert output[int(round(20e-9 / (BIT / 64)))] == pytest.approx(0.05, rel=1e-9)
    assert output[-1] == pytest.approx(0.1, rel=1e-9)


# EYE CLOSURES
QUARTER_TAU = BIT / np.log(4)          # exp(-T / tau) = 1/4


def one_pole_eye(bits, low, high, step=0.25e-12, lead=4e-9):
    time, current = eye.nrz_current(bits, BIT, step, step, low, high, lead)
    output = eye.simulate(*eye.modes(1 / QUARTER_TAU, [], [-1 / QUARTER_TAU]), time, current)
    return time, output, lead


def bit_ends(bits, low, high, edge=0.25e-12):
    """One-pole output at the end of every bit, from the closed-form ramp and hold responses."""
    level = previous = (low + high) / 2
    ends = []
    for bit in bits:
        target = high if bit else low
        lag = (target - previous) * QUARTER_TAU / edge
        level = target - lag + (level - previous + lag) * np.exp(-edge / QUARTER_TAU)
        level = target + (level - target) * np.exp(-(BIT - edge) / QUARTER_TAU)
        previous = target
        ends.append(level)
    return np.array(ends)


def test_alternating_bits_through_one_pole_close_by_the_known_amounts():
    bits = [1, 0] * 40
    time, value, lead = one_pole_eye(bits, -0.01, 0.01)
    # Steady 1010 reaches (1 - 1/4) / (1 + 1/4) = 0.6 of 10 mV, so the 20 mV eye keeps 12 mV: 40 % ISI
    result = eye.eye_closures(time, value, bits, BIT, lead, 30, 0.02, offset=0.001, sigma=0.0001)
    assert result["isi_pct"] == pytest.approx(40.0, abs=0.01)
    assert result["offset_pct"] == pytest.approx(10.0, abs=0.01)
    assert result["noise_pct"] == pytest.approx(7.0, rel=1e-12)
    assert result["eye_pct"] == pytest.approx(43.0, abs=0.02)
    assert result["height_v"] == pytest.approx(0.010, abs=2e-6)
    assert result["phase_s"] == pytest.approx(BIT)
    total = result["isi_pct"] + result["offset_pct"] + result["noise_pct"] + result["eye_pct"]
    assert total == pytest.approx(100.0, abs=1e-9)

    flipped = eye.eye_closures(time, value, bits, BIT, lead, 30, 0.02, offset=-0.001, sigma=0.0001)
    assert flipped["offset_pct"] == pytest.approx(result["offset_pct"], abs=1e-6)
    assert flipped["eye_pct"] == pytest.approx(result["eye_pct"], abs=1e-6)


@pytest.mark.parametrize("low, high", [(-0.01, 0.015), (-0.015, 0.01)])
def test_prbs_eye_takes_the_weaker_side(low, high):
    bits = list(eye.prbs7(127)) * 2
    time, value, lead = one_pole_eye(bits, low, high)
    ends = bit_ends(bits, low, high)[127:]
    ones = np.asarray(bits[127:]) == 1
    above, below = ends[ones].min(), -ends[~ones].max()
    assert abs(above - below) > 0.004

    # An offset toward the weaker side opens the eye, so its closure is negative
    clean = 2 * min(above, below)
    for offset in (0.0005, -0.0005):
        result = eye.eye_closures(time, value, bits, BIT, lead, 127, 0.025, offset=offset,
                                  sigma=0.0)
        shifted = 2 * min(above + offset, below - offset)
        assert result["isi_pct"] == pytest.approx(100 * (1 - clean / 0.025), abs=1e-5)
        assert result["offset_pct"] == pytest.approx(100 * (clean - shifted) / 0.025, abs=1e-5)
        assert result["height_v"] == pytest.approx(shifted, abs=1e-9)
        assert result["eye_pct"] == pytest.approx(100 * shifted / 0.025, abs=1e-5)
        assert result["phase_s"] == pytest.approx(BIT)
        assert result["noise_pct"] == 0.0


def test_inverted_waveform_gives_a_negative_eye():
    bits = list(eye.prbs7(127)) * 2
    time, value, lead = one_pole_eye(bits, -0.01, 0.01)
    result = eye.eye_closures(time, -value, bits, BIT, lead, 127, 0.02, offset=0.0, sigma=0.0)
    assert result["eye_pct"] < -50.0
    assert result["isi_pct"] > 120.0


# NOISE INTEGRAL
def test_flat_density_integrates_exactly():
    f = np.array([1e6, 3e6, 1e9])
    assert eye.noise_rms(f, np.full(3, 4e-18)) == pytest.approx(np.sqrt(4e-18 * (1e9 - 1e6)),
                                                                rel=1e-12)


def test_rising_density_integrates_exactly():
    f = np.array([1e6, 2e6, 10e6])
    assert eye.noise_rms(f, 1e-24 * f) ** 2 == pytest.approx(0.5e-24 * (10e6**2 - 1e6**2),
                                                              rel=1e-12)


def test_one_pole_density_matches_its_integral():
    level, corner = 2e-22, 300e6
    f = np.logspace(3, 10, 20001)
    exact = level * corner * (np.arctan(1e10 / corner) - np.arctan(1e3 / corner))
    rms = eye.noise_rms(f, level / (1 + (f / corner) ** 2))
    assert rms**2 == pytest.approx(exact, rel=1e-4)
    assert rms**2 != pytest.approx(level * 1e10, rel=0.5)


# GARBLED INPUT
def test_nan_in_the_waveform_fails():
    bits = [1, 0] * 40
    time, value, lead = one_pole_eye(bits, -0.01, 0.01, step=12.5e-12)
    value[value.size // 2] = np.nan
    with pytest.raises(ValueError):
        eye.eye_closures(time, value, bits, BIT, lead, 30, 0.02, offset=0.0, sigma=0.0)


def test_bad_eye_budget_numbers_fail():
    bits = [1, 0] * 40
    time, value, lead = one_pole_eye(bits, -0.01, 0.01, step=12.5e-12)
    for swing, sigma, offset in ((0.0, 0.0, 0.0), (-0.02, 0.0, 0.0), (0.02, -1e-4, 0.0),
                                 (0.02, np.inf, 0.0), (0.02, 0.0, np.nan)):
        with pytest.raises(ValueError):
            eye.eye_closures(time, value, bits, BIT, lead, 30, swing, offset=offset, sigma=sigma)


def test_simulate_refuses_a_bad_grid_or_input():
    residues, poles, direct = eye.modes(1e9, [], [-1e9])
    time = np.arange(100) * 1e-11
    u = np.ones(100)
    uneven = time.copy()
    uneven[50:] += 3e-12
    with pytest.raises(ValueError):
        eye.simulate(residues, poles, direct, uneven, u)
    with pytest.raises(ValueError):
        eye.simulate(residues, poles, direct, time, u[:-1])
    with pytest.raises(ValueError):
        eye.simulate(residues, poles[:0], direct, time, u)
    broken = u.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        eye.simulate(residues, poles, direct, time, broken)


def test_empty_pattern_fails():
    with pytest.raises(ValueError):
        eye.nrz_current([], BIT, 50e-12, 12.5e-12, 0.0, 20e-6, 0.0)
    with pytest.raises(ValueError):
        eye.nrz_current([1, 2, 0], BIT, 50e-12, 12.5e-12, 0.0, 20e-6, 0.0)
    time = np.arange(1000) * 12.5e-12
    with pytest.raises(ValueError):
        eye.eye_closures(time, np.zeros_like(time), [], BIT, 0.0, 0, 0.02, offset=0.0, sigma=0.0)


def test_noise_integral_refuses_bad_input():
    with pytest.raises(ValueError):
        eye.noise_rms([1e6], [1e-18])
    with pytest.raises(ValueError):
        eye.noise_rms([1e6, 1e6, 2e6], [1e-18] * 3)
    with pytest.raises(ValueError):
        eye.noise_rms([2e6, 1e6], [1e-18] * 2)
    with pytest.raises(ValueError):
        eye.noise_rms([0.0, 1e6], [1e-18] * 2)
    with pytest.raises(ValueError):
        eye.noise_rms([1e6, 2e6], [1e-18, -1e-20])
    with pytest.raises(ValueError):
        eye.noise_rms([1e6, 2e6], [1e-18, np.nan])
    with pytest.raises(ValueError):
        eye.noise_rms([1e6, 2e6, 3e6], [1e-18] * 2)

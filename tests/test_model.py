import math
from pathlib import Path

import numpy as np
import pytest

from model import bench
from model.budget import tia_coefficients
from model.channel import Channel
from model.fit import (admittance_from_impedance, fit_one_pole, fit_shunt_feedback, tian_loop_gain,
                       unity_crossing)
from model.measure import bandwidth_3db

CASES = Path(__file__).parent / "cases"
F = np.logspace(6, 10, 161)
TIA = {"av": 20.0, "ro": 1200.0, "rf": 950.0, "cx": 780e-15, "cy": 190e-15, "cm": 60e-15}


def two_port(f, av, ro, rf, cx, cy, cm):
    s = 2j * math.pi * f
    gf, go, gm = 1 / rf, 1 / ro, av / ro
    return gf + s * (cx + cm), -(gf + s * cm), gm - gf - s * cm, gf + go + s * (cy + cm)


def channel(**changes):
    values = dict(TIA, pair_gain=-2.5, pair_pole=3e9, follower_gain=0.85, follower_pole=5e9,
                  offset_corner=300e3, drop_corner=2e6)
    values.update(changes)
    return Channel(**values)


# TIA TWO-PORT
def test_shunt_feedback_fit_recovers_every_element():
    fitted = fit_shunt_feedback(F, *two_port(F, **TIA))
    for name, value in TIA.items():
        assert fitted[name] == pytest.approx(value, rel=1e-9), name


def test_shunt_feedback_fit_through_the_impedance_runs():
    y11, y12, y21, y22 = two_port(F, **TIA)
    y = np.stack([np.stack([y11, y12], -1), np.stack([y21, y22], -1)], -2)
    z = np.linalg.inv(y)
    back = admittance_from_impedance(z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1])
    fitted = fit_shunt_feedback(F, *back)
    assert fitted["av"] == pytest.approx(20.0, rel=1e-6)
    assert fitted["cm"] == pytest.approx(60e-15, rel=1e-6)


def test_shunt_feedback_fit_sees_a_doubled_gain():
    fitted = fit_shunt_feedback(F, *two_port(F, **dict(TIA, av=40.0)))
    assert fitted["av"] == pytest.approx(40.0, rel=1e-9)


def test_non_inverting_two_port_is_refused():
    y11, y12, y21, y22 = two_port(F, **TIA)
    with pytest.raises(ValueError, match="inverting"):
        fit_shunt_feedback(F, y11, y12, -y21 - 2e-3, y22)


def test_garbled_two_port_is_refused():
    y11, y12, y21, y22 = two_port(F, **TIA)
    y11 = y11.copy()
    y11[40] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        fit_shunt_feedback(F, y11, y12, y21, y22)
    with pytest.raises(ValueError, match="one value per frequency"):
        fit_shunt_feedback(F, y11[:-1], y12, y21, y22)


def test_singular_impedance_is_refused():
    ones = np.ones(4, dtype=complex)
    with pytest.raises(ValueError, match="singular"):
        admittance_from_impedance(ones, ones, ones, ones)


# ONE POLE
@pytest.mark.parametrize("gain", [2.5, -2.5])
def test_one_pole_fit_keeps_gain_and_sign(gain):
    h = gain / (1 + 1j * F / 2.2e9)
    fitted = fit_one_pole(F, h)
    assert fitted["gain"] == pytest.approx(gain, rel=1e-3)
    assert fitted["pole"] == pytest.approx(2.2e9, rel=1e-3)


def test_one_pole_fit_sees_a_halved_pole():
    fitted = fit_one_pole(F, 0.85 / (1 + 1j * F / 1.1e9))
    assert fitted["pole"] == pytest.approx(1.1e9, rel=1e-3)


def test_one_pole_fit_refuses_a_response_not_flat_at_the_band_edge():
    with pytest.raises(ValueError, match="not flat"):
        fit_one_pole(F, 1 / (1 + 1j * F / 3e6))


def test_one_pole_fit_refuses_a_rising_response():
    with pytest.raises(ValueError, match="stable"):
        fit_one_pole(F, 1 + 1j * F / 3e9)


# LOOP GAIN
def double_injection(gain, source, load):
    # loop opened between an inverting driver (gain, output impedance source) and its load
    results = []
    for voltage, current in ((1, 0), (0, 1)):
        matrix = np.array([[1, -1, 0], [1 / load, 0, 1], [-gain / source, -1 / source, 1]], dtype=complex)
        loaded, _, through = np.linalg.solve(matrix, np.array([voltage, current, 0], dtype=complex))
        results.append((loaded, through))
    (v1, i1), (v2, i2) = results
    return v1, i1, v2, i2


@pytest.mark.parametrize("gain, source, load", [(100, 1e3, 1e3), (10 - 5j, 50, 200 + 30j)])
def test_loop_gain_is_the_return_ratio(gain, source, load):
    assert tian_loop_gain(*double_injection(gain, source, load)) == pytest.approx(
        gain * load / (source + load), rel=1e-9)


def test_unity_crossing_of_an_integrator():
    f = np.logspace(1, 8, 141)
    assert unity_crossing(f, 3e5 / (1j * f)) == pytest.approx(3e5, rel=1e-6)


def test_unity_crossing_needs_a_crossing():
    f = np.logspace(1, 8, 141)
    with pytest.raises(ValueError, match="stays above"):
        unity_crossing(f, 1e9 / (1j * f))
    with pytest.raises(ValueError, match="below 1 already"):
        unity_crossing(f, 1e-3 / (1j * f))


# CHANNEL
def test_tia_is_the_second_order_of_the_paper():
    zg0, a1, b1, b2 = tia_coefficients(**TIA)
    model = channel()
    assert model.zg0 == pytest.approx((1200 - 950 * 20) / 21)
    assert model.q == pytest.approx(math.sqrt(b2) / b1)
    assert abs(model.tia(np.array([1e3]))[0]) == pytest.approx(abs(zg0), rel=1e-6)


def test_factors_give_the_same_response():
    from model.eye import modes
    model = channel()
    gain, zeros, poles = model.factors()
    s = 2j * math.pi * F
    from_factors = gain * np.prod([s - z for z in zeros], axis=0) / np.prod([s - p for p in poles], axis=0)
    assert np.allclose(from_factors, model.transimpedance(F), rtol=1e-6)
    residues, mode_poles, direct = modes(gain, zeros, poles)
    assert direct == 0


def test_channel_gain_is_positive_for_light():
    # the TIA and the pair both invert, so light raises outp against outn
    assert model_gain(channel()) > 0
    assert model_gain(channel(pair_gain=2.5)) < 0


def model_gain(model):
    return model.transimpedance(np.array([10e6]))[0].real


def test_output_noise_adds_each_block_through_what_follows():
    model = channel()
    f = np.array([1e8])
    density = model.output_noise(f, np.array([1e-16]), np.array([4e-16]), np.array([2e-16]))
    post = abs(model.follower(f)[0]) ** 2
    expected = 1e-16 * abs(model.pair(f)[0]) ** 2 * post + 4e-16 * post + 2e-16
    assert density[0] == pytest.approx(expected, rel=1e-12)


def test_transimpedance_limit():
    model = channel()
    f_a = 1 / (2 * math.pi * 1200 * 190e-15)
    assert model.transimpedance_limit(1e9) == pytest.approx(20 * f_a / (2 * math.pi * 780e-15 * 1e18))
    assert model.transimpedance_limit(2e9) == pytest.approx(model.transimpedance_limit(1e9) / 4)


def test_bandwidth_of_the_model_against_its_poles():
    # a model with far-out post-amplifier poles and loop corner is the TIA alone
    model = channel(pair_pole=1e13, follower_pole=1e13, offset_corner=1.0)
    f = np.logspace(7, 10, 3001)
    assert bandwidth_3db(f, model.transimpedance(f)) == pytest.approx(bandwidth_3db(f, model.tia(f)), rel=1e-3)


def test_output_loop_is_a_second_high_pass():
    # with the offset loop's corner far below, the output loop alone is 3 dB down at its corner
    alone = channel(offset_corner=1e-3, output_corner=20e3)
    reference = abs(alone.transimpedance(np.array([10e6]))[0])
    corner = abs(alone.transimpedance(np.array([20e3]))[0])
    assert corner / reference == pytest.approx(1 / math.sqrt(2), rel=1e-3)

    # and its pole and zero enter the factors, so the time response sees it
    gain, zeros, poles = channel(output_corner=20e3).factors()
    assert sorted(zeros)[:2] == [0.0, 0.0]
    assert any(abs(pole + 2 * math.pi * 20e3) < 1e-6 for pole in poles)
    assert len(channel().factors()[2]) == len(poles) - 1


def test_loop_at_a_rail_has_no_corner():
    f = np.logspace(1, 8, 141)
    assert bench.loop_corner(f, 3e5 / (1j * f)) == pytest.approx(3e5, rel=1e-6)
    assert bench.loop_corner(f, np.full(f.shape, 1e-3 + 0j)) == 0.0
    with pytest.raises(ValueError):
        bench.loop_corner(f, 1e12 / (1j * f))


def test_channel_without_loops_passes_dc():
    model = channel(offset_corner=0.0, output_corner=0.0)
    low = abs(model.transimpedance(np.array([10.0]))[0])
    assert low == pytest.approx(abs(model.transimpedance(np.array([10e6]))[0]), rel=1e-3)
    gain, zeros, poles = model.factors()
    assert 0.0 not in zeros and len(poles) == 4


# BENCH READERS
def test_complex_columns_read_wrdata(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e6 1 2 1e6 3 4\n 2e6 5 6 2e6 7 8\n")
    f, (first, second) = bench.complex_columns(path, 2)
    assert list(f) == [1e6, 2e6]
    assert first[1] == 5 + 6j and second[0] == 3 + 4j


@pytest.mark.parametrize("name", ["wrdata_cut_mid_row.txt", "wrdata_garbled.txt", "empty.txt"])
def test_bench_readers_refuse_bad_simulator_output(name):
    with pytest.raises(ValueError):
        bench.complex_columns(CASES / name, 1)


def test_operating_point_must_be_printed_once():
    names = ("offset_pair_v", "offset_out_v")
    assert bench.operating_point("offset_pair_v = 1e-3\noffset_out_v = -2e-3\n", names) == {
        "offset_pair_v": 1e-3, "offset_out_v": -2e-3}
    with pytest.raises(ValueError, match="0 times"):
        bench.operating_point("offset_pair_v = 1e-3\n", names)
    with pytest.raises(ValueError, match="2 times"):
        bench.operating_point("offset_pair_v = 1e-3\noffset_pair_v = 1e-3\noffset_out_v = 0\n", names)
    with pytest.raises(ValueError):
        bench.operating_point("offset_pair_v = 1e-3\noffset_out_v = nan\n", names)


def test_channel_netlist_brings_out_every_loop():
    lines = bench.channel_lines()
    assert any(line.startswith("XOFS ") and line.split()[3] == "ctlm_drv" for line in lines)
    assert any(line.startswith("XDROP ") and line.split()[3] == "ctlt_drv" for line in lines)
    assert any(line.startswith("XOUT ") and line.split()[3] == "ctlf_drv" for line in lines)
    assert not any(" vss" in f" {line} " for line in lines)

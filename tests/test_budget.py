import math
import shutil

import numpy as np
import pytest

from model import budget, devices
from model.measure import bandwidth_3db, fit_second_order

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")

# Av, Ro, Rf, Cx, Cy, Cm
AMPLIFIERS = [
    (23.5, 3080.0, 1240.0, 712e-15, 130e-15, 0.0),
    (23.5, 3080.0, 1240.0, 712e-15, 130e-15, 51e-15),
    (15.0, 2000.0, 1500.0, 600e-15, 120e-15, 2e-15),
    (40.0, 8000.0, 900.0, 565e-15, 100e-15, 10e-15),
]


# EQUATIONS
@pytest.mark.parametrize("av, ro, rf, cx, cy, cm", AMPLIFIERS)
def test_butterworth_round_trip(av, ro, rf, cx, cy, cm):
    zg0, w0, q = budget.tia_parameters(av, ro, rf, cx, cy, cm)
    sized = budget.butterworth_size(zg0, w0, q, cx, cy, cm)
    assert sized["av"] == pytest.approx(av, rel=1e-3)
    assert sized["ro"] == pytest.approx(ro, rel=1e-3)
    assert sized["rf"] == pytest.approx(rf, rel=1e-3)
    assert sized["zg0"] == pytest.approx(zg0, rel=1e-6)


@pytest.mark.parametrize("av, ro, rf, cx, cy, cm", AMPLIFIERS)
def test_coefficients_match_nodal_solution(av, ro, rf, cx, cy, cm):
    f = np.logspace(6, 10.5, 60)
    inverter = {"gm": av / ro, "gds": 1 / ro}
    nodal = budget.tia_matrix(f, inverter, rf, cx, cy, cm)[:, 1, 0]
    assert np.allclose(budget.transimpedance(f, av, ro, rf, cx, cy, cm), nodal, rtol=1e-9)


def test_q_max_without_cm():
    av, cx, cy = 12.0, 565e-15, 100e-15
    mx = cx / cy
    qs = [math.sqrt(mf * mx * (1 + av)) / (1 + mx * (1 + mf)) for mf in np.geomspace(1e-2, 1e2, 20001)]
    assert max(qs) == pytest.approx(budget.q_max(av, cx, cy), rel=1e-4)
    assert budget.q_max(2 * (1 + mx) - 1, cx, cy) == pytest.approx(1 / math.sqrt(2))


def test_butterworth_sizing_is_flat():
    w0 = 2 * math.pi * 1.1e9
    sized = budget.butterworth_size(1062.0, w0, budget.Q_FLAT, 712e-15, 130e-15, 0.0)
    f = np.logspace(7, 10.5, 3000)
    h = budget.transimpedance(f, sized["av"], sized["ro"], sized["rf"], 712e-15, 130e-15, 0.0)
    assert bandwidth_3db(f, h) == pytest.approx(1.1e9, rel=0.005)
    fit = fit_second_order(f, h)
    assert fit["q"] == pytest.approx(budget.Q_FLAT, rel=0.01)
    assert fit["zg0"] == pytest.approx(-1062.0, rel=0.01)


def test_butterworth_out_of_reach_raises():
    with pytest.raises(ValueError, match="no Butterworth solution"):
        budget.butterworth_size(50.0, 2 * math.pi * 1e9, budget.Q_FLAT, 565e-15, 100e-15, 0.0)


# DEVICES
@needs_ngspice
def test_inverter_characterisation(tmp_path):
    inverter = devices.inverter("tt", 4e-6, 8e-6, 0.13e-6, folder=tmp_path)
    assert 0.3 < inverter["vm"] < 0.9
    assert inverter["gm"] > 10 * inverter["gds"] > 0
    assert inverter["ci"] > 0 and inverter["co"] > 0 and inverter["cm"] > 0
    assert inverter["id"] > 1e-6


@needs_ngspice
def test_length_sweep_has_lower_ft_at_longer_length(tmp_path):
    short, long = devices.devices_against_length("tt", "n", [0.13e-6, 1e-6], folder=tmp_path)
    assert short["ft"] > 2 * long["ft"]
    assert long["gds"] < short["gds"]


@needs_ngspice
def test_failed_simulation_raises(tmp_path):
    deck = "broken deck\nxm1 d g 0 0 no_such_model w=1u l=1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(devices.SimulationError):
        devices.run_ngspice(deck, "broken", tmp_path)


def test_unknown_corner_raises():
    with pytest.raises(ValueError, match="unknown corner"):
        devices.corner_header("tt_warm")


def test_slow_corner_with_lowest_rsil():
    header = devices.corner_header("ss_bcs_cold")
    assert "mos_ss" in header and "res_bcs" in header and "cap_bcs" in header
    assert ".temp 0" in header and "vdd=1.08" in header


# CIRCUIT AS BUILT
def test_rising_keeps_the_leading_rise():
    x, y = budget.rising(np.arange(6.0), np.array([1.0, 2.0, 4.0, 4.0, 5.0, 6.0]))
    assert list(x) == [0.0, 1.0, 2.0] and list(y) == [1.0, 2.0, 4.0]
    x, y = budget.rising(np.arange(3.0), np.array([1.0, 2.0, 3.0]))
    assert list(y) == [1.0, 2.0, 3.0]


def test_difference_percent():
    assert budget.difference_percent("Wn um", 60.0, 50.0) == pytest.approx(20.0)
    assert budget.difference_percent("Wn um", 50.0, 60.0) == pytest.approx(-100 / 6)
    assert budget.difference_percent("zt dBOhm", 66.0206, 60.0) == pytest.approx(100.0, rel=1e-4)
    with pytest.raises(ValueError):
        budget.difference_percent("Q", math.nan, 0.7)
    with pytest.raises(ValueError):
        budget.difference_percent("Q", 0.7, 0.0)


def synthetic_parts(pair_pole, follower_pole):
    inverter = {"gm": 23.5 / 3080.0, "gds": 1 / 3080.0, "av": 23.5, "ro": 3080.0, "ci": 150e-15, "co": 25e-15,
                "cm": 0.0, "l": 0.2e-6, "wn": 50e-6, "wp": 100e-6, "power": 1e-3, "vm": 0.5, "id": 0.5e-3,
                "sid": 1e-22, "sfl": 0.0}
    pair_point = {"rd": 500.0, "id": 0.4e-3, "gm": 5e-3, "gain": 2.5, "sid": 1e-23, "sfl": 0.0, "c_in": 0.0,
                  "pole": pair_pole}
    follower = {"gm": 3.4e-3, "gain": 0.8, "f3db": follower_pole, "id": 0.32e-3}
    return inverter, pair_point, follower


def test_chain_known_answer():
    inverter, pair_point, follower = synthetic_parts(1e14, 1e14)
    check = budget.chain_from_parts("tt", inverter, 1240.0, 70e-6, 0.0, pair_point, follower)
    tia = check["tia"]
    assert check["chain_f3db"] == pytest.approx(tia.f3db, rel=0.005)
    assert check["zt_dbohm"] == pytest.approx(20 * math.log10(abs(tia.zg0) * 2.5 * 0.8), abs=1e-9)
    assert check["power"] == pytest.approx(1.2 * 2 * (0.5e-3 + 0.4e-3 + 0.32e-3))
    assert tia.cx == pytest.approx(budget.C_DIODE + budget.C_PAD + budget.BUILT_WIRE + 150e-15)

    # a slow pair pole alone sets the chain bandwidth
    inverter, pair_point, follower = synthetic_parts(50e6, 1e14)
    check = budget.chain_from_parts("tt", inverter, 1240.0, 70e-6, 0.0, pair_point, follower)
    assert check["chain_f3db"] == pytest.approx(50e6, rel=0.01)


def test_chain_rejects_unknown_corner():
    inverter, pair_point, follower = synthetic_parts(1e10, 1e10)
    with pytest.raises(KeyError):
        budget.chain_from_parts("tt_warm", inverter, 1240.0, 70e-6, 0.0, pair_point, follower)


def test_follower_characterisation(tmp_path):
    follower = devices.follower("tt", 20e-6, 0.15e-6, 320e-6, 105e-15, 0.996, folder=tmp_path)
    assert 0.8 < follower["gain"] < 0.95
    assert 3e9 < follower["f3db"] < 8e9
    assert 8e-15 < follower["cin"] < 18e-15
    assert 0.2 < follower["level"] < 0.6


def test_capacitances_rise_with_gate_voltage(tmp_path):
    caps = devices.mos_capacitances("tt", "n", 10e-6, 0.2e-6, 0.9, (0.3, 0.5, 0.7), folder=tmp_path)
    assert np.all(np.diff(caps["cgg"]) > 0)
    assert np.all(caps["cgd"] < caps["cgg"])


def test_built_channel_near_the_extracted_figures(tmp_path):
    # the model leaves out the extracted wiring, so it may read fast by up to 15 percent
    check = budget.channel("tt", budget.BUILT, tmp_path)
    measured = budget.MEASURED["tt"]
    assert 1.0 <= check["chain_f3db"] / measured["bw"] < 1.15
    assert check["noise"]["total"] / measured["noise"] == pytest.approx(1.0, abs=0.1)
    assert check["zt_dbohm"] == pytest.approx(measured["zt"], abs=1.0)
    assert check["power"] == pytest.approx(budget.MEASURED_POWER_TT, rel=0.1)
    assert check["pair"]["held"]
    assert check["pair"]["drop"] == pytest.approx(0.17 * 1.2, rel=1e-6)


def test_rst_table_layout():
    lines = budget.rst_table(["Corner", "Q"], [["tt", "0.697"], ["ss_bcs_cold", "0.742"]])
    assert lines == ["=========== =====", "Corner      Q", "=========== =====", "tt          0.697",
                     "ss_bcs_cold 0.742", "=========== ====="]
    with pytest.raises(ValueError, match="first cell"):
        budget.rst_table(["Corner", "Q"], [["tt", "0.697"], ["", "0.742"]])


GMIN_THEN_SOURCE = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""


def test_operating_point_reached_by_source_stepping_is_kept():
    assert devices.log_problems(GMIN_THEN_SOURCE * 3) == []


@pytest.mark.parametrize("tail", [
    "Warning: True gmin stepping failed\n",
    "Warning: source stepping failed\n",
    "Note: Transient op started\n",
    "Error: no convergence\n",
])
def test_unresolved_operating_point_voids_the_run(tail):
    assert devices.log_problems(GMIN_THEN_SOURCE + tail) != []

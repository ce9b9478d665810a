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

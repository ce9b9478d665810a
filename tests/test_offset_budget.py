import math
from pathlib import Path

import pytest

from model import offset_budget

CASES = Path(__file__).parent / "cases" / "offset_budget"


def test_gate_areas_come_from_the_netlists():
    # the output OTA's pair is 192 um by 6 um, each mirror side 20 units of 4.5 um by 3 um
    assert offset_budget.gate_area("sumrix_ota_out", "xm1") == pytest.approx(1152)
    assert offset_budget.gate_area("sumrix_ota_out", r"xmd_\d+") == pytest.approx(270)
    assert offset_budget.gate_area("sumrix_follower", "xfollowp") == pytest.approx(30)


def test_a_device_that_is_not_there_fails():
    with pytest.raises(ValueError):
        offset_budget.gate_area("sumrix_ota_out", "xnothere")


def test_sizes_must_be_in_um():
    assert offset_budget.um("6u") == 6
    with pytest.raises(ValueError):
        offset_budget.um("6e-6")


def test_pelgrom_difference_of_two_devices():
    # 2.2 mV um over 100 um2 a device: 0.22 mV each, 0.31 mV for the difference
    assert offset_budget.sigma_dvt(2.2e-3, 100) == pytest.approx(0.22e-3 * math.sqrt(2))


def test_kit_constants_are_read():
    a_vt = offset_budget.kit_mismatch()
    assert a_vt["nmos"] == pytest.approx(3.9e-3)
    assert a_vt["pmos"] == pytest.approx(2.2e-3)


def test_a_sample_without_its_output_offset_fails():
    # the second sample's log misspells offset_out_mv
    with pytest.raises(ValueError):
        offset_budget.measured(CASES, "ss_cold")


def test_a_corner_without_samples_fails():
    with pytest.raises(ValueError):
        offset_budget.measured(CASES, "ff_cold")


def test_terms_combine_as_the_equation_says():
    sim = {"gm_f": 6e-3, "gm_t": 0.6e-3, "gm_s": 2e-3, "offset0_v": -20e-6, "offset1_v": -20e-6 - 1e-6 / 6e-3 / 50,
           "ref_gain": 1 / 0.6, "gm_p": 28e-6, "id_p": 1e-6}
    row = offset_budget.terms("ss_cold", sim, 1.0)
    assert row["loop_gain"] == pytest.approx(50)
    assert row["gm_ratio"] == pytest.approx(0.3)
    assert row["total"] == pytest.approx(math.sqrt(row["pair"] ** 2 + row["mirror"] ** 2 + (row["before"] / 50) ** 2))
    assert row["systematic"] == pytest.approx(-0.02)

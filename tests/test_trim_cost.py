import shutil
from pathlib import Path

import pytest

from model import trim_cost

CASES = Path(__file__).parent / "cases"
TIA = Path(__file__).parents[1] / "spice/sumrix_tia.sp"


def test_plain_tia_keeps_the_inverter_and_ports():
    text = trim_cost.plain_tia(TIA.read_text(), 75e-6)
    assert ".subckt sumrix_tia in out fb t0 t0n t1 t1n t2 t2n lg vdd vss" in text
    assert "XMN out in vss vss" in text and "XMP out in vdd vdd" in text
    assert "XRF in fb vss rsil w=0.5u l=75.0000u" in text
    assert "XRA" not in text and "XN0A" not in text
    assert "XNL fb lg in vss" in text
    assert text.rstrip().endswith(".ends sumrix_tia")


def test_plain_tia_without_a_low_gain_leg():
    text = trim_cost.plain_tia(".subckt sumrix_tia in out fb vdd vss\n* FEEDBACK NETWORK\nXRA in fb vss rsil\n"
                               ".ends sumrix_tia\n", 75e-6)
    assert "XRA" not in text and "XRF in fb" in text
    assert text.rstrip().endswith(".ends sumrix_tia")


def test_plain_tia_needs_the_network():
    with pytest.raises(ValueError):
        trim_cost.plain_tia(".subckt sumrix_tia in out fb vdd vss\nXRF in fb vss rsil\n", 75e-6)


def test_plain_length_in_the_kits_squares():
    # 1,029 ohm at 7.00 ohm/sq is 147 squares of the drawn 0.51 um width
    assert trim_cost.plain_length_for(1029.0, 7.0) == pytest.approx(147 * 0.51e-6)
    assert trim_cost.plain_length_for(1029.0, 6.02) > trim_cost.plain_length_for(1029.0, 7.98)


def test_rf_from_the_dc_sweep(tmp_path):
    shutil.copy(CASES / "rf_sweep_good.txt", tmp_path / "rf.txt")
    # tm - in falls by 1.029 mV for 1 uA
    assert trim_cost.read_rf(tmp_path) == pytest.approx(1029.0, rel=1e-6)


@pytest.mark.parametrize("name", ["rf_sweep_one_point.txt", "empty.txt", "wrdata_garbled.txt"])
def test_bad_sweep_fails(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "rf.txt")
    with pytest.raises((ValueError, OSError)):
        trim_cost.read_rf(tmp_path)

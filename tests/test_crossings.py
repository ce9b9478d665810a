from pathlib import Path

import pytest

from crossings import report

CASES = Path(__file__).parent / "cases"


def test_reads_rows_and_conditions():
    values = report.read_values(CASES / "values_good.csv")
    assert values[("zt", "ss_bcs_cold")] == (61.8742, "dBOhm", "schematic")
    assert values[("sink_headroom", "ss_bcs_cold iin=50u")][0] == pytest.approx(0.405106)


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_bad_number.csv"])
def test_garbled_values_fail(name):
    with pytest.raises(ValueError):
        report.read_values(CASES / name)


def test_missing_values_fail():
    with pytest.raises(FileNotFoundError):
        report.read_values(CASES / "no_such_values.csv")


def test_limits_both_ways():
    assert report.meets({"min": 60}, 61.0)
    assert not report.meets({"min": 60}, 59.9)
    assert report.meets({"max": 400}, 399.0)
    assert not report.meets({"max": 400}, 400.1)
    assert not report.meets({"min": 0.9, "max": 1.5}, 1.6)

from pathlib import Path

import pytest

from layout.net_caps import main, net_capacitance, spice_value

CASES = Path(__file__).parent / "cases"


# VALUES
@pytest.mark.parametrize("token, farads", [("1.5e-15", 1.5e-15), ("2f", 2e-15), ("0.5fF", 0.5e-15),
                                           ("3p", 3e-12), ("1meg", 1e6), ("4.7M", 4.7e-3)])
def test_spice_value(token, farads):
    assert spice_value(token) == pytest.approx(farads)


# SUMS
def test_each_capacitor_counts_once_on_each_net():
    totals = net_capacitance(CASES / "extracted_good.spice")
    assert totals["in"] == pytest.approx(3.5e-15)
    assert totals["tm"] == pytest.approx(2.5e-15)
    assert totals["vss"] == pytest.approx(2.0e-15)
    assert totals["xpair_cs"] == pytest.approx(3e-15)
    assert totals["pm"] == pytest.approx(3e-15)


def test_table_names_the_extracted_cs(capsys):
    assert main([str(CASES / "extracted_good.spice")]) == 0
    rows = {line.split()[0]: line.split() for line in capsys.readouterr().out.splitlines() if line.startswith("``")}
    assert rows["``cs``"][2] == "3.0"
    assert rows["``in``"][2] == "3.5"
    assert rows["``pd``"][2] == "0.0"


# BAD INPUT
@pytest.mark.parametrize("name", ["extracted_garbled.spice", "extracted_cut.spice", "empty.txt", "missing.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises((ValueError, OSError)):
        net_capacitance(CASES / name)
    assert main([str(CASES / name)]) == 1

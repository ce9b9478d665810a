from pathlib import Path

import pytest

from layout.net_caps import main, net_capacitance, net_couplings, sides, spice_value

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


# MAIN AGAINST DUMMY
SIDES_NETLIST = """* sumrix_core, extracted by Magic: main and dummy nets against the supplies and each other
.subckt sumrix_core in ctlm ctlt nbs pm pd tm fb trim0 trim1 trim2 vddi vdd vss
C0 in vss 1.5e-15
C1 in vddi 2f
C2 ind vss 1.5f
C3 ind vddi 2f
C4 in ind 0.5f
C5 in tm 1f
C6 ind
+ td 1f
C7 pm vdd 0.25f
C8 pd xpair_cs 3f
C9 fb td 0.75f
C10 fb x 2f
.ends sumrix_core
"""


@pytest.fixture
def sides_netlist(tmp_path):
    path = tmp_path / "sides.spice"
    path.write_text(SIDES_NETLIST)
    return path


def test_sides_split_supplies_partner_and_signals(sides_netlist):
    split = sides(net_couplings(sides_netlist))
    assert split[("in", "ind")]["total"] == pytest.approx(5e-15)
    assert split[("in", "ind")]["vss"] == pytest.approx(1.5e-15)
    assert split[("in", "ind")]["vddi"] == pytest.approx(2e-15)
    assert split[("in", "ind")]["partner"] == pytest.approx(0.5e-15)
    assert split[("in", "ind")]["signals"] == pytest.approx(1e-15)
    assert split[("ind", "in")] == pytest.approx(split[("in", "ind")])
    assert split[("pm", "pd")]["vdd"] == pytest.approx(0.25e-15)
    assert split[("pd", "pm")]["signals"] == pytest.approx(3e-15)
    assert split[("tm", "td")]["total"] == split[("tm", "td")]["signals"] == pytest.approx(1e-15)


def test_td_is_split_against_fb_and_tm_apart(sides_netlist):
    split = sides(net_couplings(sides_netlist))
    assert split[("fb", "td")]["partner"] == pytest.approx(0.75e-15)
    assert split[("fb", "td")]["signals"] == pytest.approx(2e-15)
    assert split[("td", "fb")]["partner"] == pytest.approx(0.75e-15)
    assert split[("td", "fb")]["signals"] == pytest.approx(1e-15)
    assert split[("td", "tm")]["partner"] == 0.0
    assert split[("td", "tm")]["signals"] == pytest.approx(1.75e-15)
    assert split[("td", "fb")]["total"] == split[("td", "tm")]["total"]


def test_sides_table_puts_main_beside_dummy(sides_netlist, capsys):
    assert main([str(sides_netlist)]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith(("main ", "dummy "))]
    assert [row[1] for row in rows] == ["``in``", "``ind``", "``fb``", "``td``", "``tm``", "``td``", "``pm``", "``pd``"]
    assert rows[0][2:] == ["5.00", "0.00", "2.00", "1.50", "0.50", "1.00"]
    assert rows[0][2:] == rows[1][2:]

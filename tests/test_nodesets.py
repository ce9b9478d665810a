from pathlib import Path

import pytest

from model import devices

CASES = Path(__file__).parent / "cases"


def test_node_voltages_become_nodesets():
    lines = devices.nodesets_from(CASES / "seed_op_good.txt")
    assert lines == [".nodeset v(ctlm)=0.418966864", ".nodeset v(xcore.td)=0.60123", ".nodeset v(vdd)=1.2"]


@pytest.mark.parametrize("name", ["seed_op_not_finite.txt", "empty.txt", "print_cut.txt"])
def test_bad_seed_fails(name):
    with pytest.raises((ValueError, OSError)):
        devices.nodesets_from(CASES / name)


def test_missing_seed_fails():
    with pytest.raises(OSError):
        devices.nodesets_from(CASES / "no_such_seed.txt")

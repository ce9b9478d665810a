from pathlib import Path

import pytest

from benches import noise_groups

CASES = Path(__file__).parent / "cases"


def test_extracted_devices_by_their_nets():
    groups = noise_groups.extracted_core_groups(CASES / "cells_extracted_core.spice")
    assert groups == {"x0": "inverters", "x1": "pair", "x2": "sinks", "x3": "rf", "x4": "pair",
                      "x5": "sinks", "x6": "dummy_cap", "x7": "pair", "x8": "trim", "x9": "rf"}


def test_schematic_core_uses_names():
    text = ".subckt sumrix_core in ctlm ctlt nbs pm pd tm fb vdd vss\nXTM in tm fb vdd vss sumrix_tia\n.ends\n"
    path = CASES / "cells_schematic_core.spice"
    assert path.read_text() == text
    assert noise_groups.extracted_core_groups(path) == {}


@pytest.mark.parametrize("name", ["cells_unknown_device.spice", "no_such_cells.spice"])
def test_unknown_or_missing_fails(name):
    with pytest.raises(SystemExit):
        noise_groups.extracted_core_groups(CASES / name)

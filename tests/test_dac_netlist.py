"""Generated DAC netlists"""

from pathlib import Path

import pytest

from tools import dac_netlist

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("name", sorted(dac_netlist.DACS))
def test_committed_netlist_is_generated(name):
    assert (ROOT / "circuits" / f"{name}.sp").read_text() == dac_netlist.netlist(name)


@pytest.mark.parametrize("name,segments", [("dac1", 21), ("dac2", 28)])
def test_every_unit_has_its_own_segments(name, segments):
    lines = dac_netlist.netlist(name).splitlines()
    resistors = [line.split()[0] for line in lines if " rppd " in line]
    assert len(resistors) == 14 * segments
    assert len(set(resistors)) == len(resistors)
    assert segments >= 8

"""Integrator copies of the start-up study"""

from pathlib import Path

import pytest

from benches import start_up
from lullwake.netlist import logical_lines
from lullwake.signals import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


def copy_of(name):
    text = start_up.held_integrator((ROOT / "circuits" / f"{name}.sp").read_text(), name)
    lines = logical_lines(text)
    return lines[0].split(), {line.split()[0]: line.split() for line in lines[1:-1]}, lines[-1]


@pytest.mark.parametrize("name", ["integrator1", "integrator2"])
def test_copy_moves_the_bank_reset_to_a_port_of_its_own(name):
    print(f"{name}: reset follows pd in the port list, the op-amp keeps pd")
    header, devices, end = copy_of(name)
    assert header[1] == name + "_hold" and end == f".ends {name}_hold"
    assert header[header.index("pd") + 1] == "reset"
    for device in ("xpdinvn", "xpdinvp", "xrstnp", "xrstnn"):
        assert devices[device][2] == "reset"
    assert "pd" in devices["xota"] and "reset" not in devices["xota"]
    assert devices["xrstpp"][2] == "pdb" and devices["xrstpn"][2] == "pdb"


def test_copy_refuses_a_reset_switch_on_another_gate():
    text = (ROOT / "circuits" / "integrator2.sp").read_text().replace("xrstnn yn pd outn", "xrstnn yn pdb outn")
    with pytest.raises(MeasurementError, match="xrstnn has its gate on pdb"):
        start_up.held_integrator(text, "integrator2")


def test_copy_refuses_a_missing_or_doubled_definition():
    text = (ROOT / "circuits" / "integrator1.sp").read_text()
    with pytest.raises(MeasurementError, match="found 0"):
        start_up.held_integrator(text, "integrator2")
    with pytest.raises(MeasurementError, match="found 2"):
        start_up.held_integrator(text + text, "integrator1")
    with pytest.raises(MeasurementError, match="no reset device xrstnn"):
        start_up.held_integrator("\n".join(line for line in text.splitlines() if not line.startswith("xrstnn")),
                                 "integrator1")

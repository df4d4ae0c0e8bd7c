"""ngspice helpers"""

import numpy as np
import pytest

from lullwake import spice
from lullwake.signals import MeasurementError


def test_table_reads_pairs(tmp_path):
    path = tmp_path / "table.txt"
    np.savetxt(path, [[0, 1.0, 0, 2.0], [1e-9, 1.1, 1e-9, 2.1]])
    time, table = spice.read_table(path, ["a", "b"])
    assert list(time) == [0, 1e-9]
    assert list(table["b"]) == [2.0, 2.1]


def test_table_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        spice.read_table(tmp_path / "none.txt", ["a"])
    path = tmp_path / "table.txt"
    path.write_text("0 1.0\n1e-9 x\n")
    with pytest.raises(MeasurementError):
        spice.read_table(path, ["a"])
    np.savetxt(path, [[0, 1.0, 0, 2.0], [1e-9, 1.1, 1e-9, 2.1]])
    with pytest.raises(MeasurementError):
        spice.read_table(path, ["a", "b", "c"])


def test_environment_needs_every_variable(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.lib x mos_tt\n.temp 85\n.param vdd=1.26\n.param vcm=0.6\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_CORNER": "fast", "SIGNOFF_VDD": "1.26", "SIGNOFF_TEMP": "85", "SIGNOFF_VCM": "0.6",
               "SIGNOFF_VREFP": "0.9", "SIGNOFF_VREFN": "0.3", "SIGNOFF_IBIAS": "1e-5"}
    env = spice.Environment(environ)
    text = env.header_at(27, 1.2)
    assert ".temp 27" in text and ".param vdd=1.2" in text and "mos_tt" in text
    assert ".temp 85" not in text
    del environ["SIGNOFF_VREFN"]
    with pytest.raises(MeasurementError):
        spice.Environment(environ)


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.param vdd=1.2\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "t",
               "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_VCM": "0.6", "SIGNOFF_VREFP": "0.9",
               "SIGNOFF_VREFN": "0.3", "SIGNOFF_IBIAS": "1e-5"}
    with pytest.raises(MeasurementError):
        spice.Environment(environ).header_at(27, 1.2)

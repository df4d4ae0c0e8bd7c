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


RECOVERED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xfront.xladder.r3
Note: Dynamic gmin stepping completed
code 0 ugf1 4.71216E+06 ugf2 9.82981E+06
"""


def test_log_filter_passes_recovered_singular_matrix():
    assert spice.failures(RECOVERED) == []


def test_log_filter_fails_timestep_and_errors():
    stopped = RECOVERED + "doAnalyses: TRAN:  Timestep too small; time = 9.1037e-08, timestep = 1.25e-19: trouble with node \"vdd\"\n"
    assert len(spice.failures(stopped)) == 1
    broken = RECOVERED + "Error: measure  ugf1  (WHEN) : out of interval\n"
    assert spice.failures(broken) == ["Error: measure  ugf1  (WHEN) : out of interval"]
    assert len(spice.failures("ERROR: fatal error in ngspice, exit(1)\n")) == 1
    assert len(spice.failures("run simulation interrupted\n")) == 1


def test_run_fails_on_a_failed_measure(tmp_path):
    deck = "* failed measure\nv1 a 0 dc 1 ac 1\nr1 a b 1k\nc1 b 0 1n\n.control\nac dec 5 1 10\nmeas ac f when vdb(b) = -3\necho \"f $&f\"\n.endc\n.end\n"
    with pytest.raises(MeasurementError):
        spice.run(deck, tmp_path, "failed_measure", timeout=60)


def test_nodesets_from_node_voltages(tmp_path):
    path = tmp_path / "start.ic"
    path.write_text("* Intermediate Transient Solution\n* Circuit: * x\n.ic v(vdd) = 1.19952\n"
                    ".ic v(xint1.xp) = 0.599986\n.ic v(n.xr1.nr1#i1) = 0.5\n.ic v(q0) = -2.5e-09\n")
    assert spice.nodesets_from(path).splitlines() == [
        ".nodeset v(vdd)=1.19952", ".nodeset v(xint1.xp)=0.599986", ".nodeset v(q0)=-2.5e-09"]


def test_nodesets_refuse_missing_empty_and_garbled(tmp_path):
    path = tmp_path / "start.ic"
    with pytest.raises(MeasurementError):
        spice.nodesets_from(path)
    path.write_text("* Intermediate Transient Solution\n")
    with pytest.raises(MeasurementError):
        spice.nodesets_from(path)
    path.write_text(".ic v(vdd) = 1.2\n.ic v(vss = 0\n")
    with pytest.raises(MeasurementError):
        spice.nodesets_from(path)
    path.write_text(".ic v(vdd) = 1.2x\n")
    with pytest.raises(MeasurementError):
        spice.nodesets_from(path)


def test_operating_point_of_a_divider(tmp_path):
    netlist = "* divider\nv1 a 0 dc 1.2\nr1 a b 1k\nr2 b 0 3k"
    lines = spice.operating_point(netlist, tmp_path, "divider", timeout=60).splitlines()
    assert ".nodeset v(a)=1.2" in lines
    assert ".nodeset v(b)=0.9" in lines

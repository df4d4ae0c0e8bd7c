"""Loop-filter bench netlists"""

from pathlib import Path

import pytest

from benches import loops
from lullwake import decks, trim

ROOT = Path(__file__).resolve().parent.parent
PARAMS = {"vcm": 0.6, "vrefp": 0.9, "vrefn": 0.3, "ibias": 10e-6}


def sources(text):
    """Source name and value of every 'vNAME node 0 value' line."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("v") and len(words) == 4 and words[2] == "0":
            found[words[0]] = float(words[3])
    return found


def test_gate_lines_hold_four_units_on():
    values = sources(decks.gate_lines(1.2))
    assert len(values) == 28
    for unit in range(7):
        on = unit < 4
        # An on unit has its PMOS to VREFP on (gate low) on the p side
        assert values[f"vgpp{unit}"] == (0.0 if on else 1.2)
        assert values[f"vgnp{unit}"] == (0.0 if on else 1.2)
        assert values[f"vgpn{unit}"] == (1.2 if on else 0.0)
        assert values[f"vgnn{unit}"] == (1.2 if on else 0.0)
    assert sum(1 for line in decks.gate_lines(1.2).splitlines() if line.startswith("r") and line.endswith(" 1k")) == 28
    with pytest.raises(ValueError):
        decks.gate_lines(1.2, 8)


def test_gate_lines_in_both_extremes():
    assert set(sources(decks.gate_lines(1.0, 0)).values()) == {0.0, 1.0}
    all_on = sources(decks.gate_lines(1.0, 7))
    assert all(all_on[f"vgpp{unit}"] == 0 and all_on[f"vgnn{unit}"] == 1 for unit in range(7))


def test_gate_lines_open_every_switch_as_the_hold_does():
    print("every PMOS gate high and every NMOS gate low, on both sides")
    values = sources(decks.gate_lines(1.2, None))
    for unit in range(7):
        assert (values[f"vgpp{unit}"], values[f"vgpn{unit}"]) == (1.2, 1.2)
        assert (values[f"vgnp{unit}"], values[f"vgnn{unit}"]) == (0.0, 0.0)


def test_loop_filter_can_drive_a_reset_port_from_the_power_block():
    text = decks.loop_filter(ROOT, 1.2, PARAMS, "dc 0.6", "dc 0.6", 0, 0, pd="pwl(0 1.2 1e-7 1.2 1.001e-7 0)",
                             count=None, reset="rst")
    instances = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    assert instances["xint1"][-5:-3] == ["pd", "rst"] and instances["xint2"][-5:-3] == ["pd", "rst"]
    assert instances["xpower"][1:4] == ["pd", "pdn", "rst"] and instances["xpower"][-1] == "quantizer_power"
    assert "vpd pd_src 0 pwl(0 1.2 1e-7 1.2 1.001e-7 0)" in text
    assert sources(text)["vgpp0"] == 1.2 and sources(text)["vgnp0"] == 0.0
    print("without a reset port the deck has no power block")
    plain = decks.loop_filter(ROOT, 1.2, PARAMS, "dc 0.6", "dc 0.6", 0, 0)
    assert "quantizer_power" not in plain and "vpd pd_src 0 0" in plain
    with pytest.raises(ValueError):
        decks.loop_filter(ROOT, 1.2, PARAMS, "dc 0.6", "dc 0.6", 0, 0, reset="pd")


def test_top_wiring_keeps_only_named_nets(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "lullwake.sp").write_text(
        ".subckt lullwake a b vss\nxcwa a vss cparasitic c=30f\nxcwq q vss cparasitic c=5f ; other\n.ends lullwake\n")
    assert decks.top_wiring(tmp_path, ("a",)) == "xcwa a 0 cparasitic c=30f"
    with pytest.raises(FileNotFoundError):
        decks.top_wiring(tmp_path / "none", ("a",))


def test_parents_leave_out_what_the_leaf_netlist_defines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* leaf cells\n.subckt ota2 a b\n.ends\n")
    names = [line.split("/")[-1] for line in decks.parents(ROOT, netlist).splitlines()]
    assert names == ["integrator1.sp", "integrator2.sp", "quantizer.sp", "lullwake.sp"]
    netlist.write_text("* drawn\n.SUBCKT Integrator1 inp inn\n.ends\n")
    names = [line.split("/")[-1] for line in decks.parents(ROOT, netlist).splitlines()]
    assert names == ["integrator2.sp", "quantizer.sp", "lullwake.sp"]
    with pytest.raises(FileNotFoundError):
        decks.parents(ROOT, tmp_path / "missing.spice")


def test_loop_filter_loads_each_integrator_with_its_next_stage():
    text = decks.loop_filter(ROOT, 1.2, PARAMS, "dc 0.6", "dc 0.6", 7, 8)
    instances = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    assert instances["xint1"][1:5] == ["vinp", "vinn", "v1p", "v1n"]
    assert instances["xint2"][1:5] == ["v1p", "v1n", "v2p", "v2n"]
    assert instances["xfront"][1:3] == ["v2p", "v2n"] and instances["xfront"][-1] == "quantizer_front"
    assert instances["xfront"][6] == "ckc" and "vckc ckc_src 0 0" in text
    assert instances["xbias"][1:5] == ["ibias", "ib1", "ib2", "ib3"]
    assert instances["xint1"][-5] == "ib1" and instances["xint2"][-5] == "ib2" and instances["xfront"][7] == "ib3"
    assert "xcwv1p v1p 0 cparasitic c=30f" in text
    values = sources(text)
    assert [values[f"vtrim1_{bit}"] for bit in range(4)] == [1.2, 1.2, 1.2, 0]
    assert [values[f"vtrim2_{bit}"] for bit in range(4)] == [0, 0, 0, 1.2]


def test_code_changes_set_both_banks():
    lines = trim.code_changes(1.2, 1, 14)
    assert "alter vtrim1_0 dc = 1.2" in lines and "alter vtrim1_3 dc = 0" in lines
    assert "alter vtrim2_0 dc = 0" in lines and "alter vtrim2_3 dc = 1.2" in lines
    assert len(lines) == 8


class FakeEnvironment:
    def __init__(self, tmp_path):
        self.header = tmp_path / "header.spice"
        self.header.write_text("* typical\n.temp 27\n.param vdd=1.2\n")
        self.netlist = tmp_path / "cells.spice"
        self.netlist.write_text("* no leaf cells\n")
        self.root = ROOT
        self.vdd = 1.2
        self.params = PARAMS
        self.folder = tmp_path


def test_search_deck_runs_every_code_in_one_session(tmp_path):
    netlist = trim.ugf_netlist(FakeEnvironment(tmp_path), "* header", 1.2)
    control = trim.ugf_control(1.2, [(code, code) for code in trim.CODES])
    text = netlist + control
    assert netlist.startswith("* trim search") and ".control" not in netlist and control.count(".control") == 1
    assert sum(1 for line in text.splitlines() if line.startswith("ac ")) == 16
    assert 'echo "code 15 ugf1 $&ugf1 imag2 $&imag2"' in text
    assert "meas ac imag2 find h2c at=1e+06" in text
    assert "rshunt" not in text


def test_loop_deck_opens_both_op_amps_at_every_code(tmp_path):
    env = FakeEnvironment(tmp_path)
    copies, groups = loops.netlist_copies(env)
    assert [[loop.label for loop in group] for group in groups] == [["diff1", "cm1"], ["diff2", "cm2"]]
    assert groups[0][0].voltage == ["v.xint1.vloopp", "v.xint1.vloopn"]
    assert groups[1][1].voltage == ["v.xint2.xota.vsense"]
    netlist = loops.loop_netlist(env, copies)
    control = loops.loop_control(1.2, groups)
    text = netlist + control
    assert ".control" not in netlist and control.count(".control") == 1
    assert sum(1 for line in text.splitlines() if line.startswith("ac ")) == 64
    assert "integrator1_loop" in text.split(".control")[0].split("xint1 ")[-1].splitlines()[0]
    for label in ("diff1", "cm1", "diff2", "cm2"):
        for kind in loops.KINDS:
            assert f"wrdata {loops.table_name(label, kind, 15)} re im" in text
    assert "rshunt" not in text


def test_loop_deck_opens_a_drawn_integrator_at_its_gates(tmp_path):
    env = FakeEnvironment(tmp_path)
    env.netlist.write_text(".subckt integrator1 inp inn outp outn vrefp vrefn vcm ibn pd vdd vss\n"
                           "X0 xota_d1a xn xota_tail vss sg13_lv_nmos w=9u l=2.5u\n"
                           "X1 xota_d1b xp xota_tail vss sg13_lv_nmos w=9u l=2.5u\n"
                           "X2 xota_cmc xota_cms xota_tcma vss sg13_lv_nmos w=5u l=1u\n"
                           "C0 xp vss 2f\n.ends integrator1\n")
    copies, groups = loops.netlist_copies(env)
    assert groups[0][0].voltage == ["v.xint1.vloopp", "v.xint1.vloopn"]
    assert groups[0][1].voltage == ["v.xint1.vsense"] and groups[0][1].tv == "-(v(xint1.xota_cms))/(v(xint1.xota_cms_amp))"
    assert groups[1][1].voltage == ["v.xint2.xota.vsense"]
    assert "X0 xota_d1a xn_amp xota_tail vss sg13_lv_nmos w=9u l=2.5u" in copies
    assert "ota1_loop" not in copies and ".subckt integrator1_loop" in copies
    netlist = loops.loop_netlist(env, copies)
    assert "circuits/integrator1.sp" not in netlist and "circuits/integrator2.sp" in netlist


def test_transient_deck_loads_no_node_with_a_shunt(tmp_path):
    from lullwake import transient
    text = transient.deck(FakeEnvironment(tmp_path), "* header", "dc 0.8", "dc 0.4", "dc 0", 50e-9, 10, 7, 8,
                          (60e-9, 250e-9))
    assert "rshunt" not in text and "gshunt" not in text
    assert ".options reltol=1e-3 klu" in text
    assert ".tran 5e-10 2.5e-07 0 5e-10" in text


def test_pulse_deck_names_ota1_nodes_as_the_netlist_has_them(tmp_path):
    from benches import coefficients
    print("hierarchical integrator 1, then a drawn one")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota1 inp inn outp outn\n.ends ota1\n.subckt integrator1 inp inn\nxota a b c d ota1\n.ends\n")
    text = coefficients.nodesets(netlist)
    assert "v(xint1.xota.tail)=0.3" in text and "xota_" not in text
    netlist.write_text(".subckt integrator1 inp inn\nX0 xota_d1a xn xota_tail vss sg13_lv_nmos w=9u l=2.5u\n.ends\n")
    text = coefficients.nodesets(netlist)
    assert "v(xint1.xota_tail)=0.3" in text and "v(xint1.xota_cmn)=0.4" in text and "xota." not in text.split("xint2")[0]
    assert "v(xint2.xota.tail)=0.15" in text


def test_tone_pair_is_differential_at_its_level():
    print("tone pair: -6 dBFS about 0.6 V")
    plus, minus = decks.tone_pair(0.6, -6, 500e3, 50e-9)
    assert plus == "sin(0.6 0.200475 500000 5e-08)"
    assert minus == "sin(0.6 -0.200475 500000 5e-08)"
    assert decks.tone_pair(0.6, 0, 1.2e6, 0)[0] == "sin(0.6 0.4 1.2e+06 0)"

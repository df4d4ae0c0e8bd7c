"""Loop-gain netlist copies and phase margin"""

import numpy as np
import pytest

from benches import loops
from lullwake import netlist
from lullwake.signals import MeasurementError

INTEGRATOR = """* integrator test
.subckt integ inp inn outp outn vcm ibn pd vdd vss
* input resistors
xr1 inp xp vss rppd w=0.5u l=10u ; long
xr2 inn xn vss rppd w=0.5u l=10u
xota xn xp outp outn vcm ibn pd vdd vss
+ amp
xcwxp xp vss cparasitic c=40f
.ends integ
"""

AMPLIFIER = """.subckt amp inp inn outp outn vcm ibn pd vdd vss
xm11a cmc cms tcm vss sg13_lv_nmos w=5u l=1u ng=1
xm11b cmd vcm tcm vss sg13_lv_nmos w=5u l=1u ng=1
xrsa outp cms vss rppd w=0.5u l=155u
.ends amp
"""


def two_poles(frequency, gain, first, second):
    ratio = 1j * np.asarray(frequency)
    return gain / ((1 + ratio / first) * (1 + ratio / second))


def test_break_inputs_opens_both_inputs():
    lines = loops.subcircuit(INTEGRATOR, "integ")
    opened, instance, nets = loops.break_inputs(lines, "amp")
    assert instance == "xota" and nets == ("xn", "xp")
    assert "xota xn_amp xp_amp outp outn vcm ibn pd vdd vss amp_loop" in opened
    assert "vloopn xp xp_amp dc 0 ac 0 180" in opened
    assert "iloopp 0 xn dc 0 ac 0" in opened
    assert opened[-1].startswith(".ends")
    with pytest.raises(MeasurementError):
        loops.break_inputs(lines, "other")


def test_break_sense_moves_only_the_gate():
    opened = loops.break_sense(loops.subcircuit(AMPLIFIER, "amp"))
    assert "xm11a cmc cms_amp tcm vss sg13_lv_nmos w=5u l=1u ng=1" in opened
    assert "xrsa outp cms vss rppd w=0.5u l=155u" in opened
    assert "vsense cms cms_amp dc 0 ac 0" in opened
    with pytest.raises(MeasurementError):
        loops.break_sense(loops.subcircuit(AMPLIFIER, "amp"), net="nothing")


def test_subcircuit_refuses_missing_and_unterminated():
    with pytest.raises(MeasurementError):
        loops.subcircuit(INTEGRATOR, "absent")
    with pytest.raises(MeasurementError):
        loops.subcircuit(INTEGRATOR.replace(".ends integ", ""), "integ")


def test_tian_equals_voltage_ratio_when_current_ratio_is_huge():
    tv = np.array([10.0, 2.0 - 1.0j])
    assert loops.tian(tv, np.full(2, 1e12)) == pytest.approx(tv, rel=1e-9)
    with pytest.raises(MeasurementError):
        loops.tian(tv, np.ones(3))
    with pytest.raises(MeasurementError):
        loops.tian([np.nan, 1.0], [1.0, 1.0])


def test_phase_margin_known_answer():
    # Gain 1000 with poles at 1 kHz and 100 MHz crosses near 1 MHz with 89.4 deg
    frequency = np.logspace(5, 10, 2001)
    margin, crossing = loops.phase_margin(frequency, two_poles(frequency, 1000, 1e3, 100e6))
    assert abs(two_poles([crossing], 1000, 1e3, 100e6)[0]) == pytest.approx(1.0, abs=2e-3)
    expected = 180 - np.degrees(np.arctan(crossing / 1e3) + np.arctan(crossing / 100e6))
    assert margin == pytest.approx(expected, abs=0.05)
    assert margin == pytest.approx(89.4, abs=0.1)


def test_phase_margin_takes_the_worst_of_two_crossings():
    frequency = np.logspace(6, 9, 301)
    gain = two_poles(frequency, 100, 1e6, 1e9)
    # A resonance lifts the gain above one again near 300 MHz with far less phase
    bump = 1 + 40 * np.exp(-((np.log10(frequency) - np.log10(3e8)) / 0.05) ** 2) * np.exp(-1j * np.pi / 2)
    margin, crossing = loops.phase_margin(frequency, gain * bump)
    single, _ = loops.phase_margin(frequency, gain)
    assert crossing > 2e8 and margin < single - 30


def test_phase_margin_refuses_missing_crossover():
    frequency = np.logspace(6, 9, 61)
    with pytest.raises(MeasurementError):
        loops.phase_margin(frequency, np.full(61, 0.5 + 0j))
    with pytest.raises(MeasurementError):
        loops.phase_margin(frequency, np.full(61, 5.0 + 0j))
    with pytest.raises(MeasurementError):
        loops.phase_margin(frequency[::-1], two_poles(frequency, 100, 1e6, 1e9))
    with pytest.raises(MeasurementError):
        loops.phase_margin(frequency[:10], two_poles(frequency, 100, 1e6, 1e9))


def test_lowest_picks_worst_code_in_both_orders():
    margins = {3: (62.0, 1e8), 9: (57.5, 1.2e8), 12: (60.0, 1.1e8)}
    assert loops.lowest(margins) == (9, 57.5, 1.2e8)
    assert loops.lowest(dict(reversed(list(margins.items())))) == (9, 57.5, 1.2e8)
    with pytest.raises(MeasurementError):
        loops.lowest({})


FLAT = """* integrator1, extracted
.subckt integ inp inn outp outn vcm ibn pd vdd vss
X0 xota_d1a xn xota_tail vss sg13_lv_nmos w=9u l=2.5u
X1 xota_d1b xp xota_tail vss sg13_lv_nmos w=9u l=2.5u
X2 xota_cmc xota_cms xota_tcma vss sg13_lv_nmos w=5u l=1u
X3 xp pd outp vss sg13_lv_nmos w=1u l=0.13u
X4 inp xp vss rppd l=19.415u w=0.5u
C0 xp vss 1.5f
.ends
"""


def test_break_gates_opens_the_input_pair_of_a_flat_integrator():
    lines = loops.subcircuit(FLAT, "integ")
    opened = loops.break_gates(lines, "xn", "xp")
    assert "X0 xota_d1a xn_amp xota_tail vss sg13_lv_nmos w=9u l=2.5u" in opened
    assert "X1 xota_d1b xp_amp xota_tail vss sg13_lv_nmos w=9u l=2.5u" in opened
    # The reset switch has xp on its drain and stays on the network side
    assert "X3 xp pd outp vss sg13_lv_nmos w=1u l=0.13u" in opened
    assert "vloopn xp xp_amp dc 0 ac 0 180" in opened and "iloopp 0 xn dc 0 ac 0" in opened
    with pytest.raises(MeasurementError):
        loops.break_gates(lines, "xn", "absent")


def test_break_sense_finds_the_flattened_sense_net():
    opened = loops.break_sense(loops.subcircuit(FLAT, "integ"), "xota_cms")
    assert "X2 xota_cmc xota_cms_amp xota_tcma vss sg13_lv_nmos w=5u l=1u" in opened
    assert "vsense xota_cms xota_cms_amp dc 0 ac 0" in opened


HIERARCHY = """* nodeset nets
.subckt stage in out bias vdd vss params: w=1u
xm1 out in vss vss sg13_lv_nmos w=2u l=0.5u
xm2 out bias vdd vdd sg13_lv_pmos w=2u l=0.5u
xr1 out mid vss rppd w=0.5u l=10u
xr2 mid tap vss rppd w=0.5u l=10u
c1 tap vss 10f
.ends stage
vdd vdd 0 1.2
xa a b nb vdd 0 stage
bhold 0 xa.mid i = 1u
"""


def test_transistor_nets_follow_the_ports_up():
    nets = netlist.transistor_nets(netlist.logical_lines(HIERARCHY))
    assert nets == {"a", "b", "nb", "vdd", "0"}
    with pytest.raises(MeasurementError):
        netlist.transistor_nets(netlist.logical_lines(HIERARCHY.replace("xa a b nb vdd 0", "xa a b nb vdd")))


def test_klu_nodesets_keep_only_transistor_nets():
    lines = netlist.logical_lines(HIERARCHY)
    nodesets = "\n".join([".nodeset v(b)=0.4", ".nodeset v(xa.mid)=0.3", ".nodeset v(xa.tap)=0.2", ".nodeset v(nb)=0.7"])
    assert netlist.klu_nodesets(nodesets, lines) == ".nodeset v(b)=0.4\n.nodeset v(nb)=0.7"
    with pytest.raises(MeasurementError):
        netlist.klu_nodesets(".nodeset v(xa.mid)=0.3", lines)
    with pytest.raises(MeasurementError):
        netlist.klu_nodesets(".nodeset v(b=0.4", lines)


def test_expanded_reads_includes(tmp_path):
    (tmp_path / "stage.sp").write_text(HIERARCHY)
    lines = netlist.expanded(f"* top\n.include {tmp_path / 'stage.sp'}\nxb c d nd vdd 0 stage\n")
    assert "xb c d nd vdd 0 stage" in lines and ".ends stage" in lines
    assert "xb.mid" not in netlist.transistor_nets(lines) and "d" in netlist.transistor_nets(lines)
    with pytest.raises(MeasurementError):
        netlist.expanded(f".include {tmp_path / 'absent.sp'}\n")

"""Loop filter coefficients from a one-clock DAC pulse"""

import re
import sys
from pathlib import Path

import numpy as np

from lullwake import coefficients, decks, spice, trim
from lullwake.signals import MeasurementError

FIRST_RISE = 10e-9
DECISION_CLOCK = 10
PULSED_UNIT = 3
SAMPLES = len(coefficients.TARGETS)
PREAMP_BAND = (5e6, 300e6)
GRID = 0.02e-9
MAX_STEP = 0.1e-9
LATCH = "xfront.xcomparator3"
SAVED = ["clk", "ckc", "v2p", "v2n", f"{LATCH}.pop", f"{LATCH}.pon"] + [f"gpp{unit}" for unit in range(7)]
GATES = [f"{group}{unit}" for group in ("gpp", "gnp", "gpn", "gnn") for unit in range(7)]

OTA1_START = {"tail": 0.3, "o1a": 0.6, "o1b": 0.6, "cmn": 0.4}


def nodesets(netlist):
    """Starting levels of both integrators, the servos and the op-amps' inner nodes.

    A drawn integrator 1 comes flat from extraction, where OTA1's inner nodes
    are named xota_NODE instead of xota.NODE.
    """
    text = Path(netlist).read_text()
    flat = re.search(r"(?im)^\s*\.subckt\s+ota1\s", text) is None
    separator = "_" if flat else "."
    ota1 = " ".join(f"v(xint1.xota{separator}{node})={level:g}" for node, level in OTA1_START.items())
    return (".nodeset v(v1p)=0.6 v(v1n)=0.6 v(v2p)=0.6 v(v2n)=0.6 v(xint1.xp)=0.6 v(xint1.xn)=0.6\n"
            "+ v(xint2.yp)=0.6 v(xint2.yn)=0.6 v(servo1)=0 v(servo2)=0 v(servo1_in)=0 v(servo2_in)=0\n"
            f"+ {ota1}\n"
            "+ v(xint2.xota.tail)=0.15")


def flip_flop_states(vdd):
    """Hold every flip-flop at code 3 while the operating point is found.

    The master and slave latches have no defined state in an operating point,
    and nodesets did not hold them: one left at code 0 set the servos there,
    and the integrators ran away when the first clock loaded code 3."""
    lines = []
    for unit in range(7):
        high = vdd if unit < PULSED_UNIT else 0.0
        low = vdd - high
        lines.append(f"{'+' if lines else '.ic'} v(xdff{unit}.ma)={high:g} v(xdff{unit}.mf)={high:g} v(xdff{unit}.mb)={low:g} "
                     f"v(xdff{unit}.sa)={low:g} v(ff{unit})={high:g} v(ffn{unit})={low:g}")
    return "\n".join(lines)


def latch_nodesets(vdd):
    """Start the comparators' SR latches and the flip-flops in one state each.

    The operating point of the AC run (which .ic does not reach) failed at
    some Rz values with these bistable nodes left free."""
    lines = [".nodeset " + " ".join(f"v(q{bit})=0 v(xfront.xcomparator{bit}.qb)={vdd:g}" for bit in range(4))]
    lines.append("+ " + " ".join(f"v(q{bit})=0 v(xfront.xcomparator{bit}.qb)={vdd:g}" for bit in range(4, 7)))
    for unit in range(7):
        high = vdd if unit < PULSED_UNIT else 0.0
        lines.append(f"+ v(xdff{unit}.ma)={high:g} v(xdff{unit}.mb)={vdd - high:g} v(ff{unit})={high:g}")
    return "\n".join(lines)


def decision_time():
    return FIRST_RISE + DECISION_CLOCK * decks.CLOCK_PERIOD


def deck(env, trim1, trim2):
    """Both integrators, the quantizer's front end and one real flip-flop and driver per unit."""
    vdd = env.vdd
    params = env.params
    period = decks.CLOCK_PERIOD
    start = decision_time()
    stop = start + (SAMPLES + 0.2) * period

    # The pulsed unit's flip-flop sees one clock of ones; the SR latch output
    # that would drive it is replaced by a bench source with 100 ps edges
    rise, fall = start + 1e-9, start + period + 1e-9
    pulse = f"pwl(0 0 {rise:g} 0 {rise + 100e-12:g} {vdd:g} {fall:g} {vdd:g} {fall + 100e-12:g} 0)"

    lines = [
        "* loop filter pulse response",
        env.header.read_text(),
        f".include {env.netlist}",
        decks.parents(env.root, env.netlist),
    ]
    lines += decks.sources(vdd, params, f"{params['vcm']:g}", f"{params['vcm']:g}", decks.clock_pulse(vdd, FIRST_RISE),
                           "0", trim1, trim2)
    lines += [
        "* bias and loop filter",
        "xbias ibias ib1 ib2 ib3 pd vdd 0 bias",
        "xint1 vinp vinn v1p v1n vrefp vrefn vcm " + " ".join(GATES) + " "
        + " ".join(f"trim1_{bit}" for bit in range(4)) + " ib1 pd vdd 0 integrator1",
        "xint2 v1p v1n v2p v2n vrefp vrefn vcm " + " ".join(GATES) + " "
        + " ".join(f"trim2_{bit}" for bit in range(4)) + " ib2 pd vdd 0 integrator2",
        "xcwv1p v1p 0 cparasitic c=30f",
        "xcwv1n v1n 0 cparasitic c=30f",
        "xcwvcm vcm 0 cparasitic c=50f",
        "* quantizer power, clock and front end",
        "xpower pd pdn rst rstn ib3 vddg vdd 0 quantizer_power",
        "xclock clk ckp ckn ckc rst vddg 0 quantizer_clock",
        "xfront v2p v2n vrefp vrefn vcm ckc ib3 pd " + " ".join(f"q{bit}" for bit in range(7)) + " vdd 0 quantizer_front",
        "* flip-flops and DAC drivers, code 3 with unit 3 pulsed",
        f"vdpulse d_in{PULSED_UNIT} 0 {pulse}",
    ]
    for unit in range(7):
        if unit != PULSED_UNIT:
            level = vdd if unit < PULSED_UNIT else 0
            lines.append(f"vd_in{unit} d_in{unit} 0 {level:g}")
        lines.append(f"xdff{unit} d_in{unit} ff{unit} ffn{unit} ckp ckn rst rstn vddg 0 quantizer_dff")
        lines.append(f"xdriver{unit} ff{unit} ffn{unit} gpp{unit} gnp{unit} gpn{unit} gnn{unit} d{unit} rst rstn vddg vdd 0 "
                     "quantizer_driver")
        lines.append(f"cd{unit} d{unit} 0 10f")
    lines += [
        "* differential ac drive of V2 for the preamplifier gain",
        "iacp 0 xint2.yp dc 0 ac 1u",
        "iacn xint2.yn 0 dc 0 ac 1u",
        trim.DC_HOLD,
        nodesets(env.netlist),
        latch_nodesets(vdd),
        flip_flop_states(vdd),
        ".save " + " ".join(f"v({name})" for name in SAVED),
        # KLU, as in the modulator transients: the default solver took more than
        # 40 minutes on the extracted first integrator. Every nodeset and .ic
        # above names a transistor net, which KLU needs.
        ".options klu",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "ac dec 10 1meg 1g",
        f"let preamp = v({LATCH}.pop, {LATCH}.pon) / v(v2p, v2n)",
        "wrdata preamp.txt real(preamp) imag(preamp)",
        f"tran {GRID:g} {stop:g} 0 {MAX_STEP:g}",
        "linearize " + " ".join(f"v({name})" for name in SAVED),
        "wrdata pulse.txt " + " ".join(f"v({name})" for name in SAVED),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_table(path, names, rows):
    if not path.is_file():
        raise MeasurementError(f"missing table {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable table ({error})") from None
    if data.shape[1] != 1 + len(names) or data.shape[0] < rows:
        raise MeasurementError(f"{path}: expected {1 + len(names)} columns and {rows} rows, got shape {data.shape}")
    return data[:, 0], {name: data[:, 1 + index] for index, name in enumerate(names)}


def crossing(time, values, level, after, falling):
    """First crossing of a level in one direction after a time, interpolated."""
    sign = -1 if falling else 1
    above = sign * (values - level) >= 0
    found = np.nonzero(~above[:-1] & above[1:] & (time[1:] >= after))[0]
    if found.size == 0:
        raise MeasurementError(f"no {'falling' if falling else 'rising'} crossing of {level:g} V after {after:g} s")
    index = found[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def main():
    env = spice.Environment()
    trim1, trim2, _ = trim.search(env)

    spice.run(deck(env, trim1, trim2), env.folder, "coefficients")
    time, table = read_table(env.folder / "pulse.txt", SAVED, 100)
    frequency, preamp = read_table(env.folder / "preamp.txt", ["real", "imag"], 10)
    gain, constant = coefficients.single_pole(frequency, preamp["real"] + 1j * preamp["imag"], *PREAMP_BAND)
    spice.progress(f"zero-threshold preamplifier: gain {gain:.3f}, time constant {constant * 1e9:.3f} ns")

    period = decks.CLOCK_PERIOD
    start = decision_time()
    # Check that the gate lines held code 3 before the pulse
    for instant in (time[0], start - 0.25 * period):
        index = np.argmin(np.abs(time - instant))
        levels = [bool(table[f"gpp{unit}"][index] < env.vdd / 2) for unit in range(7)]
        if levels != [unit < PULSED_UNIT for unit in range(7)]:
            raise MeasurementError(f"coefficients: DAC units on at {instant * 1e9:.1f} ns are {levels}, not code {PULSED_UNIT}")

    # Sample where the latch decides, one clock before the decision to the fifth sample
    edges = coefficients.rising_edges(time, table["ckc"], env.vdd / 2, start - 1.5 * period, SAMPLES + 2)

    # Pass V2 through the preamplifier's pole
    # The preamplifier leaves its linear range near 100 mV while the pulse takes
    # V2 to 450 mV, so the latch input is taken as V2 through the pole from the
    # AC run; the gain then cancels. The direct reading is logged for comparison.
    v2 = table["v2p"] - table["v2n"]
    latch = coefficients.first_order(time, v2, constant)
    response = coefficients.pulse_response(time, latch, edges, 1.0, polarity=-1)
    at_v2 = coefficients.pulse_response(time, v2, edges, 1.0, polarity=-1)
    direct = coefficients.pulse_response(time, table[f"{LATCH}.pop"] - table[f"{LATCH}.pon"], edges, gain, polarity=-1)
    relative = coefficients.errors(response)
    worst_index, worst = coefficients.worst(relative)

    # Clock-to-gate time of the pulsed unit, falling clock to its PMOS gate falling
    clock_edge = crossing(time, table["clk"], env.vdd / 2, start + 0.25 * period, falling=True)
    gate_edge = crossing(time, table[f"gpp{PULSED_UNIT}"], env.vdd / 2, clock_edge, falling=True)

    for n in range(SAMPLES):
        spice.progress(f"l[{n + 1}] {response[n]:.4f} at the latch, {at_v2[n]:.4f} at V2, "
                       f"{direct[n]:.4f} at the preamplifier output over its gain, "
                       f"target {coefficients.TARGETS[n]:g}, error {relative[n] * 100:+.2f}%")
    spice.progress(f"worst l[{worst_index + 1}], TRIM1 {trim1}, TRIM2 {trim2}")
    for n in range(SAMPLES):
        print(f"l{n + 1} = {response[n]:.4f}")
    print(f"error_pct = {abs(worst) * 100:.3f}")
    print(f"worst_error_signed_pct = {worst * 100:.3f}")
    print(f"preamp_gain = {gain:.4f}")
    print(f"preamp_delay_ns = {constant * 1e9:.4f}")
    print(f"clock_to_gate_ns = {(gate_edge - clock_edge) * 1e9:.3f}")
    print(f"trim1_code = {trim1}")
    print(f"trim2_code = {trim2}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"coefficients: {error}", file=sys.stderr)
        sys.exit(1)

"""Quantizer thresholds on integrator 2's output, delays, kickback and power-down"""

import sys

import numpy as np

from lullwake import quantizer, spice
from lullwake.signals import MeasurementError

PERIOD = 20e-9
FIRST_RISE = 25e-9
EDGE = 100e-12
CLOCKS = 89
RAMP_START = -0.27
RAMP_STEP = 0.006
SERVO_GAIN = 1.0
DAC_CANCEL = -0.062
SWEEP = 100e-9
# V2 lags the last sweep at the slow corner, so four clocks give every unit time
# to turn off: with two, a mismatch sample kept unit 0 on at -223 mV.
TAIL_CLOCKS = 4
TAIL_WAIT = 85e-9
PD_HOLD = 140e-9
READ_OFFSET = 19e-9
TRIM2 = 7
# The clock runs only while V2 is expected within WINDOW of a design threshold, so
# each threshold keeps the ramp's 6 mV resolution while the clocks between them are
# skipped. V2 lags the target by 6.5 to 14 mV over the corners with mismatch, and
# these values bracket every threshold up to 15 mV off for any lag from 3 to 18 mV.
WINDOW = 0.026
LAG = 0.0105
GATES = [f"{group}{unit}" for group in ("gpp", "gnp", "gpn", "gnn") for unit in range(7)]
OUTPUTS = [f"d{bit}" for bit in range(7)]
LADDER = ["tap5", "tap6", "tap7", "vcm", "tap9", "tap10", "tap11"]
PREAMP = [f"xquant.xfront.xcomparator{bit}.{side}" for bit in range(7) for side in ("pop", "pon")]
SUPPLIES = ["vam_vdd", "vam_vrefp", "vam_vrefn"]


def clocked(start=RAMP_START, step=RAMP_STEP, clocks=CLOCKS, design=quantizer.DESIGN_THRESHOLDS,
            window=WINDOW, lag=LAG):
    """Indices of the ramp's clocks whose expected V2 lies within window of a design threshold."""
    expected = start + step * (np.arange(clocks) + 0.5) - lag
    near = np.abs(expected[:, None] - np.asarray(design)[None, :]) <= window
    return np.nonzero(near.any(axis=1))[0]


def timeline():
    """Times of the ramp's rising edges, the three sweeps, the two last clocks and power-down.

    The target ramps over CLOCKS periods, and the clock rises only in the windows
    around the thresholds. With the clock held low, V2 then sweeps down, up and down
    again across every threshold; the last sweep ends with four clocks that take the
    code back to 0.
    """
    edges = FIRST_RISE + PERIOD * clocked()
    jumps = FIRST_RISE + PERIOD * CLOCKS + SWEEP * np.arange(3)
    tail = jumps[2] + TAIL_WAIT + PERIOD * np.arange(TAIL_CLOCKS)
    power_down = tail[-1] + PERIOD + 15e-9
    return edges, jumps, tail, power_down, power_down + PD_HOLD


def clock_source(vdd, edges):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + PERIOD / 2 - EDGE, vdd), (edge + PERIOD / 2, 0.0)]
    return "pwl(" + " ".join(f"{time:.4e} {value:g}" for time, value in points) + ")"


def deck(env):
    vdd = env.vdd
    params = env.params
    edges, jumps, tail, power_down, stop = timeline()
    ramp_end = RAMP_START + RAMP_STEP * CLOCKS
    ramp_from = FIRST_RISE - PERIOD / 2
    trim = [(TRIM2 >> bit) & 1 for bit in range(4)]
    lines = [
        "* quantizer on integrator 2",
        env.header.read_text(),
        f".include {env.netlist}",
        f".include {env.root / 'circuits' / 'integrator2.sp'}",
        f".include {env.root / 'circuits' / 'quantizer.sp'}",
        "",
        "* supplies and references, each block on its own ammeter",
        f"vvdd vdd_src 0 {vdd:g}",
        "rvdd vdd_src vdd 0.5",
        "vam_vdd vdd vdd_quant 0",
        f"vvrefp vrefp_src 0 {params['vrefp']:g}",
        "rvrefp vrefp_src vrefp 2",
        "vam_vrefp vrefp vrefp_quant 0",
        f"vvrefn vrefn_src 0 {params['vrefn']:g}",
        "rvrefn vrefn_src vrefn 2",
        "vam_vrefn vrefn vrefn_quant 0",
        f"iibias 0 ibias {params['ibias']:g}",
        "ribias ibias 0 10meg",
        "cibias ibias 0 1p",
        "",
        "* clock, power-down and trim",
        f"vclk clk_src 0 {clock_source(vdd, list(edges) + list(tail))}",
        "rclk clk_src clk 50",
        f"vpd pd_src 0 pwl(0 0 {power_down:.4e} 0 {power_down + EDGE:.4e} {vdd:g})",
        "rpd pd_src pd 1k",
    ]
    for bit, value in enumerate(trim):
        lines.append(f"vtrim2_{bit} trim2_{bit}_src 0 {value * vdd:g}")
        lines.append(f"rtrim2_{bit} trim2_{bit}_src trim2_{bit} 1k")

    # Integrator 2's DAC is held at code 4, and the servo's input carries the
    # differential voltage that cancels that code's current through R2.
    lines += ["", "* integrator 2's DAC at code 4"]
    for unit in range(7):
        on = unit < 4
        for group in ("gpp", "gnp", "gpn", "gnn"):
            level = 0 if on == group.endswith("p") else vdd
            lines.append(f"v{group}{unit}_int {group}{unit}_int 0 {level:g}")

    # The servo senses V2 without loading it and drives the integrator's input through
    # 50 ohm a side. It stands in for integrator 1 and keeps OTA2's offset from
    # integrating V2 away. V2 follows the target ramp about 8 mV behind at typical.
    lines += [
        "",
        "* V2 target and servo",
        f"vtarget target 0 pwl(0 {RAMP_START:g} {ramp_from:.4e} {RAMP_START:g} {jumps[0] - PERIOD / 2:.4e} {ramp_end:g} "
        + " ".join(f"{jump:.4e} {old:g} {jump + EDGE:.4e} {new:g}" for jump, old, new in
                   zip(jumps, (ramp_end, RAMP_START, ramp_end), (RAMP_START, ramp_end, RAMP_START))) + ")",
        "bservo servo_in 0 v = v(v2p) - v(v2n) - v(target)",
        "rservo servo_in servo 1k",
        "cservo servo 0 2p",
        f"bv1p v1p_src 0 v = {params['vcm']:g} + 0.5 * ({SERVO_GAIN:g} * v(servo) + {DAC_CANCEL:g})",
        f"bv1n v1n_src 0 v = {params['vcm']:g} - 0.5 * ({SERVO_GAIN:g} * v(servo) + {DAC_CANCEL:g})",
        "rv1p v1p_src v1p 50",
        "rv1n v1n_src v1n 50",
        "",
        "* bias, integrator 2 and the quantizer",
        "xbias ibias ib1 ib2 ib3 pd vdd 0 bias",
        "xib1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=1u ng=1",  # OTA1's bias diode
        "xint2 v1p v1n v2p v2n vrefp vrefn vcm " + " ".join(f"{gate}_int" for gate in GATES)
        + " trim2_0 trim2_1 trim2_2 trim2_3 ib2 pd vdd 0 integrator2",
        "xquant v2p v2n vrefp_quant vrefn_quant vcm clk ib3 pd " + " ".join(OUTPUTS) + " " + " ".join(GATES)
        + " vdd_quant 0 quantizer",
        "xcwvcm vcm 0 cparasitic c=50f",
        "",
        "* logic input load",
    ]
    lines += [f"cd{bit} d{bit} 0 10f" for bit in range(7)]

    # Each gate line drives one DAC1 and one DAC2 switch whose unit string ends at a
    # virtual ground, so the lines see the switches' Miller charge too.
    lines += [
        "",
        "* gate-line loads, one DAC1 and one DAC2 unit a line pair",
        f"vground ground 0 {params['vcm']:g}",
        ".subckt unitload gp gn vrefp vrefn ground vdd vss",
        "xs1p t1 gp vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4",
        "xs1n t1 gn vrefn vss sg13_lv_nmos w=10u l=0.13u ng=4",
        "r1 t1 ground 210k",
        "xs2p t2 gp vrefp vdd sg13_lv_pmos w=22u l=0.13u ng=4",
        "xs2n t2 gn vrefn vss sg13_lv_nmos w=11u l=0.13u ng=4",
        "r2 t2 ground 187k",
        ".ends unitload",
    ]
    for unit in range(7):
        lines.append(f"xloadp{unit} gpp{unit} gnp{unit} vrefp vrefn ground vdd 0 unitload")
        lines.append(f"xloadn{unit} gpn{unit} gnn{unit} vrefp vrefn ground vdd 0 unitload")

    saved = ["clk", "v2p", "v2n", "pd"] + OUTPUTS + GATES + [f"xquant.xfront.{tap}" if tap != "vcm" else "vcm" for tap in LADDER] + PREAMP
    lines += [
        "",
        ".save " + " ".join(f"v({node})" for node in saved) + " " + " ".join(f"i({source})" for source in SUPPLIES),
        # Device loads dominate the run time, so reltol is relaxed to ngspice's default
        ".options reltol=1e-3",
        # Without a maximum step ngspice stepped up to 46 ns between edges, and one slow
        # mismatch sample stopped at a clock edge with a timestep too small
        f".tran 2n {stop:.4e} 0 1n",
        ".control",
        "set noaskquit",
        "run",
        "wrdata table.txt " + " ".join(f"v({node})" for node in saved) + " " + " ".join(f"i({source})" for source in SUPPLIES),
        ".endc",
        ".end",
        "",
    ]
    columns = saved + SUPPLIES
    return "\n".join(lines), columns


def clocked_mean(time, values, edges, period):
    """Mean of a record over the clock periods that start at the given edges."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or edges[0] < time[0] or edges[-1] + period > time[-1]:
        raise MeasurementError("clocked mean: the record does not cover every clock period")
    total = 0.0
    for edge in edges:
        inside = (time > edge) & (time < edge + period)
        span = np.concatenate([[edge], time[inside], [edge + period]])
        total += np.trapezoid(np.interp(span, time, values), span)
    return total / (edges.size * period)


def measure(time, table, vdd):
    """Every figure of the run, from the table of saved nodes."""
    edges, jumps, tail, power_down, stop = timeline()
    jump = jumps[0]
    half = vdd / 2
    v2 = table["v2p"] - table["v2n"]
    v2_common = 0.5 * (table["v2p"] + table["v2n"])
    figures = {}

    # Thresholds from V2 at each rising edge against the bits read before the next
    clock = time, table["clk"]
    rises = quantizer.crossings(*clock, half, "rise", stop=jump)
    if rises.size != edges.size:
        raise MeasurementError(f"found {rises.size} rising clock edges in the ramp, expected {edges.size}")
    levels = np.interp(rises, time, v2)
    bits = np.column_stack([np.interp(edges + READ_OFFSET, time, table[name]) for name in OUTPUTS])
    undecided = (bits > 0.1 * vdd) & (bits < 0.9 * vdd)
    if undecided.any():
        raise MeasurementError(f"{int(undecided.sum())} D samples between 10% and 90% of vdd")
    lows, highs, bounds, bracketed = quantizer.thresholds(levels, bits > half)
    if not bracketed.all():
        raise MeasurementError(f"bits {list(np.flatnonzero(~bracketed))} never changed in the ramp")
    for bit in range(7):
        figures[f"threshold{bit}_low_mv"] = 1e3 * lows[bit]
        figures[f"threshold{bit}_high_mv"] = 1e3 * highs[bit]
        figures[f"threshold{bit}_error_mv"] = 1e3 * bounds[bit]
    figures["threshold_error_mv"] = 1e3 * float(bounds.max())
    figures["ramp_step_mv"] = 1e3 * float(np.median(np.diff(levels)))

    # Kickback on V2 after each rising edge of the ramp
    later = rises[1:]
    figures["kickback_cm_mv"] = 1e3 * quantizer.kickback(time, v2_common, later)
    figures["kickback_diff_mv"] = 1e3 * quantizer.kickback(time, v2, later)
    taps = [table[f"xquant.xfront.{tap}" if tap != "vcm" else "vcm"] for tap in LADDER]
    figures["kickback_tap_mv"] = 1e3 * max(quantizer.kickback(time, tap, later) for tap in taps)

    # Preamplifier delay of the zero comparator, the mean of a falling and a rising
    # crossing with the clock held low, so that its static offset cancels
    target = table["xquant.xfront.xcomparator3.pop"] - table["xquant.xfront.xcomparator3.pon"]
    falling = quantizer.delay(time, v2, target, jumps[0], "fall")
    rising = quantizer.delay(time, v2, target, jumps[1], "rise")
    figures["preamp_delay_ns"] = 1e9 * 0.5 * (falling + rising)

    # Clock to gate: falling clock edge to each line's make crossing
    falls = quantizer.crossings(*clock, half, "fall", stop=power_down)
    makes = []
    for name in GATES:
        direction = "fall" if name.startswith("gp") else "rise"
        for fall in falls:
            found = quantizer.crossings(time, table[name], half, direction, fall, fall + 5e-9)
            makes += list(found[:1] - fall)
    if len(makes) < 28:
        raise MeasurementError(f"only {len(makes)} gate-line make edges found, expected at least 28")
    figures["clock_to_gate_ns"] = 1e9 * float(np.mean(makes))
    figures["clock_to_gate_max_ns"] = 1e9 * float(np.max(makes))

    # Active current of the quantizer and ladder over the clocked periods of the ramp,
    # references counted each
    figures["supply_ua"] = 1e6 * sum(abs(clocked_mean(time, table[source], edges, PERIOD)) for source in SUPPLIES)

    # Power-down: current at the end, lines and outputs cleared
    late = time >= stop - 40e-9
    figures["pd_vdd_ua"] = 1e6 * abs(float(np.mean(table["vam_vdd"][late])))
    last = {name: float(table[name][-1]) for name in OUTPUTS + GATES}
    figures["mid_nodes"] = sum(1 for value in last.values() if 0.1 * vdd < value < 0.9 * vdd)
    wrong = [name for name in OUTPUTS + GATES if (last[name] > half) != name.startswith("gp")]
    figures["pd_wrong_levels"] = len(wrong)
    return figures


def main():
    env = spice.Environment()
    text, columns = deck(env)
    folder = env.folder / "quantizer"
    spice.run(text, folder, "quantizer", timeout=3000)
    time, table = spice.read_table(folder / "table.txt", columns)
    for name, value in measure(time, table, env.vdd).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"quantizer_tran: {error}", file=sys.stderr)
        sys.exit(1)

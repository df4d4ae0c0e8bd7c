"""Clocked transient of the whole modulator"""

import numpy as np

from . import decks, quantizer, spice
from .signals import MeasurementError, code_value, thermometer_count

OUTPUTS = [f"d{bit}" for bit in range(7)]
INTERNAL = ["v1p", "v1n", "v2p", "v2n", "xquant.ckc", "xquant.xfront.xcomparator3.pop", "xquant.xfront.xcomparator3.pon"]
SUPPLIES = ["vvdd", "vvrefp", "vvrefn"]
GRID = 0.5e-9
MAX_STEP = 0.5e-9
TIMEOUT = 6000
SAMPLE_OFFSET = 0.95 * decks.CLOCK_PERIOD
PREAMP_CONSTANTS = np.arange(0.1e-9, 5.001e-9, 0.05e-9)

# The flip-flops move D and the DAC gates on the falling clock edge. A sample
# must come after that edge, its clock-to-gate delay and the DAC unit delay,
# and before the next falling edge.
DAC_EDGE = 0.5 * decks.CLOCK_PERIOD
DAC_SETTLE = 3e-9


def sample_codes(time, table, first_rise, clocks, vdd, offset=SAMPLE_OFFSET):
    """Instants and thermometer counts of each clock's decision, read from the D pins."""
    if not DAC_EDGE + DAC_SETTLE <= offset < DAC_EDGE + decks.CLOCK_PERIOD:
        raise MeasurementError(f"sample offset {offset * 1e9:.2f} ns lies before the DAC edge has settled "
                               f"({(DAC_EDGE + DAC_SETTLE) * 1e9:.2f} ns) or past the next one")
    instants = first_rise + decks.CLOCK_PERIOD * np.arange(clocks) + offset
    if instants[-1] > time[-1]:
        raise MeasurementError("transient ends before the last sample")
    missing = [name for name in OUTPUTS if name not in table]
    if missing:
        raise MeasurementError(f"transient table lacks {missing}")
    columns = [np.interp(instants, time, table[name]) for name in OUTPUTS]
    return instants, thermometer_count(np.column_stack(columns), vdd)


class Run:
    """Sampled output codes, internal swings and supply currents of one transient."""

    def __init__(self, time, table, first_rise, clocks, vdd, currents):
        self.time = time
        self.table = table
        self.first_rise = first_rise
        self.currents = currents

        # Sample each clock's code just before the next rising edge
        self.instants, self.counts = sample_codes(time, table, first_rise, clocks, vdd)
        self.codes = code_value(self.counts)

    def at_samples(self, plus, minus):
        """A differential node pair at each sample instant."""
        return np.interp(self.instants, self.time, self.table[plus] - self.table[minus])

    def thresholds(self, first_clock, last_clock, vdd):
        """Threshold brackets of the running loop over a span of clocks, logged one a line.

        V2 is taken through the zero comparator's preamplifier pole, fitted in the same
        run. Returns the worst bound and the widest bracket, both None when a threshold
        was never crossed, and the fitted pole.
        """
        preamp = self.table["xquant.xfront.xcomparator3.pop"] - self.table["xquant.xfront.xcomparator3.pon"]
        lows, highs, bounds, bracketed, constant, gain = quantizer.loop_thresholds(
            self.time, self.table["v2p"] - self.table["v2n"], self.table["xquant.ckc"], preamp,
            self.counts[:last_clock + 1], self.first_rise, decks.CLOCK_PERIOD, first_clock, vdd, PREAMP_CONSTANTS)
        spice.progress(f"preamplifier pole {constant * 1e9:.2f} ns, gain {gain:.2f}")
        for bit in range(len(bounds)):
            if bracketed[bit]:
                spice.progress(f"threshold {bit}: decided low up to {lows[bit] * 1e3:7.1f} mV, high from "
                               f"{highs[bit] * 1e3:7.1f} mV, bracket {abs(highs[bit] - lows[bit]) * 1e3:5.1f} mV"
                               + (" (overlap)" if highs[bit] < lows[bit] else "") + f", bound {bounds[bit] * 1e3:5.1f} mV")
            else:
                spice.progress(f"threshold {bit}: never crossed")
        if not bracketed.all():
            return None, None, constant
        return float(bounds.max()), float(np.abs(highs - lows).max()), constant

    def peak(self, plus, minus, first_clock, last_clock):
        """Largest differential magnitude between two clocks, between samples too."""
        start = self.first_rise + first_clock * decks.CLOCK_PERIOD
        stop = self.first_rise + (last_clock + 1) * decks.CLOCK_PERIOD
        window = (self.time >= start) & (self.time <= stop)
        if not window.any():
            raise MeasurementError("peak: empty window")
        return float(np.max(np.abs(self.table[plus][window] - self.table[minus][window])))


def deck(env, header, vinp, vinn, pd, first_rise, clocks, trim1, trim2, window):
    """Transient deck writing a uniform table of outputs and internal nodes."""
    vdd = env.vdd
    stop = first_rise + clocks * decks.CLOCK_PERIOD
    saved = [f"v({name})" for name in OUTPUTS] + [f"v(xdut.{name})" for name in INTERNAL]
    start, end = window
    lines = [
        "* modulator transient",
        header,
        f".include {env.netlist}",
        decks.parents(env.root, env.netlist),
        decks.pins(vdd, env.params, vinp, vinn, decks.clock_pulse(vdd, first_rise), pd, trim1, trim2),
        # Relax reltol to ngspice's default and use KLU: device loads dominate, and
        # 400 clocks at 1e-4 with the sparse solver took about an hour
        ".options reltol=1e-3 klu",
        ".save " + " ".join(saved) + " " + " ".join(f"i({source})" for source in SUPPLIES),
        f".tran {GRID:g} {stop:g} 0 {MAX_STEP:g}",
        ".control",
        "set noaskquit",
        "run",
    ]
    for source in SUPPLIES:
        lines.append(f"meas tran avg_{source} avg i({source}) from={start:g} to={end:g}")
        lines.append(f"echo \"current {source} $&avg_{source}\"")
    lines += [
        "linearize " + " ".join(saved),
        "wrdata table.txt " + " ".join(saved),
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def currents(log):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "current" and words[1] in SUPPLIES:
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise MeasurementError(f"unreadable current line '{line}'") from None
    missing = [source for source in SUPPLIES if source not in found]
    if missing:
        raise MeasurementError(f"no mean current for {missing}")
    return found


def simulate(env, name, vinp, vinn, pd, first_rise, clocks, trim1, trim2, window, timeout=TIMEOUT):
    text = deck(env, env.header.read_text(), vinp, vinn, pd, first_rise, clocks, trim1, trim2, window)
    folder = env.folder / name
    log = spice.run(text, folder, name, timeout=timeout)
    time, table = spice.read_table(folder / "table.txt", OUTPUTS + INTERNAL)
    return Run(time, table, first_rise, clocks, env.vdd, currents(log))

"""Long coherent tone of the whole modulator"""

import argparse
import sys

import numpy as np

from lullwake import charge, decks, signals, spectrum, spice, transient, trim
from lullwake.signals import MeasurementError

SETTLE = 100
RECORD = 1024
CLOCKS = SETTLE + RECORD
TONE_BIN = 11
TONE_HZ = TONE_BIN / RECORD / decks.CLOCK_PERIOD
TONE_DBFS = -6
BANDS = {"750k": 750e3, "1300k": 1.3e6}
RATE = 1 / decks.CLOCK_PERIOD
RELEASE = 40e-9
FIRST_RISE = 50e-9
CODES_FILE = "long_tone_codes.txt"
C1 = 1.25e-12

# A saved table is read at the typical supply, the only corner this bench is run at
SAVED_VDD = 1.2
LEVEL_FS = 2 / 7

# Records that start this many clocks earlier, to show how far each window's figure moves with the start
EARLIER_STARTS = range(0, 41, 4)

# About two hours of CPU at typical, twice what the tone bench allows
TIMEOUT = 4 * 3600


def figures(codes, label):
    """SNDR of each band with the Hann window, and with the rectangular window for comparison."""
    record = codes[SETTLE:]
    found = {}
    for band, hertz in BANDS.items():
        for window, suffix in (("hann", ""), ("rectangular", "_rect")):
            found[f"{label}sndr_{band}{suffix}_db"] = spectrum.sndr_db(record, TONE_BIN, hertz, RATE, window)
    last = spectrum.band_bins(RECORD, BANDS["750k"], RATE)
    found[f"{label}floor_750k_dbc"] = spectrum.floor_dbc(record, TONE_BIN, 2, last)
    found[f"{label}floor_750k_rect_dbc"] = spectrum.floor_dbc(record, TONE_BIN, 2, last, "rectangular")

    # Slide the record's start back over the settled part
    for window, suffix in (("hann", ""), ("rectangular", "_rect")):
        spread = [spectrum.sndr_db(codes[SETTLE - shift:SETTLE - shift + RECORD], TONE_BIN, BANDS["750k"], RATE, window)
                  for shift in EARLIER_STARTS]
        found[f"{label}sndr_750k{suffix}_low_db"] = min(spread)
        found[f"{label}sndr_750k{suffix}_high_db"] = max(spread)
    return found


def input_charge(instants, side):
    """Time integrals of the differential input source and of its quadrature between successive sample instants."""
    angle = 2 * np.pi * TONE_HZ * (instants - FIRST_RISE)
    scale = 2 * side / (2 * np.pi * TONE_HZ)
    return np.diff(-scale * np.cos(angle)), np.diff(scale * np.sin(angle))


def integrator_residual(run):
    """First integrator's charge error of each clock in level steps, before and after the ISI terms, and those terms.

    V1 is read at each sample instant, so the clock between two samples holds
    one DAC transition. Its charge step is fitted to the input's charge, V1
    itself (OTA1's finite gain) and the last three counts. The quadrature
    term takes up the input path's phase, which would otherwise be left at
    the tone's own frequency.
    """
    v1 = run.at_samples("v1p", "v1n")
    side = 10 ** (TONE_DBFS / 20) * decks.FULL_SCALE / 2
    inphase, quadrature = input_charge(run.instants, side)
    charges = C1 * np.diff(v1)
    return charge.regress(charges[SETTLE:], run.counts[SETTLE + 1:],
                          (inphase[SETTLE:], quadrature[SETTLE:], v1[SETTLE:-1]))


def report_integrator(run):
    residual, rest, terms = integrator_residual(run)
    amplitude = 10 ** (TONE_DBFS / 20)
    for name, value in terms.items():
        spice.progress(f"integrator 1 ISI term {name}: {value * 100:+.4f}% of a level step")
    print(f"v1_residual_pct = {np.std(residual) * 100:.4f}")
    print(f"v1_residual_limit_750k_db = {charge.residual_limit_db(residual * LEVEL_FS, amplitude, BANDS['750k'], RATE):.2f}")
    print(f"v1_rest_pct = {np.std(rest) * 100:.4f}")
    print(f"v1_rest_limit_750k_db = {charge.residual_limit_db(rest * LEVEL_FS, amplitude, BANDS['750k'], RATE):.2f}")


def report(codes):
    if codes.size != CLOCKS:
        raise MeasurementError(f"expected {CLOCKS} codes, got {codes.size}")
    amplitude, _, _ = signals.sine_fit(codes[SETTLE:], TONE_BIN / RECORD)
    print(f"amplitude_dbfs = {signals.dbfs(amplitude):.4f}")

    # Run the ideal loop on the same tone, sampled at the rising edges
    tone = spectrum.coherent_tone(CLOCKS, TONE_BIN, RECORD, TONE_DBFS)
    ideal = spectrum.ideal_loop(tone)
    for name, value in {**figures(codes, ""), **figures(ideal, "ideal_")}.items():
        print(f"{name} = {value:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", help="measure a saved code record instead of simulating")
    parser.add_argument("--table", help="measure a saved transient table (and its codes) instead of simulating")
    arguments = parser.parse_args()
    if arguments.codes:
        report(signals.finite_array(np.loadtxt(arguments.codes), "saved codes"))
        return
    if arguments.table:
        time, table = spice.read_table(arguments.table, transient.OUTPUTS + transient.INTERNAL)
        run = transient.Run(time, table, FIRST_RISE, CLOCKS, SAVED_VDD, {})
        report(run.codes)
        report_integrator(run)
        return

    env = spice.Environment()
    trim1, trim2, _ = trim.search(env)

    # Drive a coherent -6 dBFS tone for 1124 clocks
    vinp, vinn = decks.tone_pair(env.params["vcm"], TONE_DBFS, TONE_HZ, FIRST_RISE)
    window = (FIRST_RISE + SETTLE * decks.CLOCK_PERIOD, FIRST_RISE + CLOCKS * decks.CLOCK_PERIOD)
    spice.progress(f"{CLOCKS} clocks, tone {TONE_HZ / 1e3:.3f} kHz at {TONE_DBFS} dBFS, trim codes {trim1} and {trim2}")
    run = transient.simulate(env, "long_tone", vinp, vinn, decks.pd_pulse(env.vdd, RELEASE), FIRST_RISE, CLOCKS,
                             trim1, trim2, window, timeout=TIMEOUT)
    np.savetxt(env.folder / CODES_FILE, run.codes, fmt="%.6f")
    spice.progress(f"codes written to {env.folder / CODES_FILE}")

    report(run.codes)
    report_integrator(run)
    print(f"trim1_code = {trim1}")
    print(f"trim2_code = {trim2}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"long_tone: {error}", file=sys.stderr)
        sys.exit(1)

"""Tone conversion of the whole modulator"""

import sys

import numpy as np

from lullwake import decks, quantizer, signals, spice, transient, trim
from lullwake.signals import MeasurementError

CLOCKS = 400
FIT_FIRST = 100
FIT_LAST = 399
TONE_HZ = 500e3
TONE_DBFS = -6
RELEASE = 40e-9
FIRST_RISE = 50e-9
PREAMP_CONSTANTS = np.arange(0.1e-9, 5.001e-9, 0.05e-9)


def main():
    env = spice.Environment()
    trim1, trim2, _ = trim.search(env)

    # Drive a -6 dBFS tone, differential about vcm
    side = 10 ** (TONE_DBFS / 20) * decks.FULL_SCALE / 2
    vcm = env.params["vcm"]
    vinp = f"sin({vcm:g} {side:g} {TONE_HZ:g} {FIRST_RISE:g})"
    vinn = f"sin({vcm:g} {-side:g} {TONE_HZ:g} {FIRST_RISE:g})"
    window = (FIRST_RISE + FIT_FIRST * decks.CLOCK_PERIOD, FIRST_RISE + (FIT_LAST + 1) * decks.CLOCK_PERIOD)
    run = transient.simulate(env, "tone", vinp, vinn, decks.pd_pulse(env.vdd, RELEASE), FIRST_RISE, CLOCKS, trim1, trim2, window)

    # Fit the tone over whole periods after settling
    codes = run.codes[FIT_FIRST:FIT_LAST + 1]
    amplitude, _, offset = signals.sine_fit(codes, TONE_HZ * decks.CLOCK_PERIOD)
    spice.progress(f"fit amplitude {amplitude:.4f} FS, offset {offset:.4f} FS")
    supply = sum(abs(value) for value in run.currents.values())

    print(f"amplitude_dbfs = {signals.dbfs(amplitude):.4f}")
    print(f"supply_current_ma = {supply * 1e3:.4f}")
    print(f"v1_peak_v = {run.peak('v1p', 'v1n', FIT_FIRST, FIT_LAST):.4f}")
    print(f"v2_peak_v = {run.peak('v2p', 'v2n', FIT_FIRST, FIT_LAST):.4f}")
    print(f"trim1_code = {trim1}")
    print(f"trim2_code = {trim2}")
    for source, value in run.currents.items():
        print(f"current_{source[1:]}_ua = {abs(value) * 1e6:.3f}")

    # Thresholds in the running loop, V2 through the zero comparator's preamplifier pole
    table = run.table
    preamp = table["xquant.xfront.xcomparator3.pop"] - table["xquant.xfront.xcomparator3.pon"]
    estimates, errors, bracketed, widths, constant, gain = quantizer.loop_thresholds(
        run.time, table["v2p"] - table["v2n"], table["xquant.ckc"], preamp, run.counts[:FIT_LAST + 1],
        FIRST_RISE, decks.CLOCK_PERIOD, FIT_FIRST, env.vdd, PREAMP_CONSTANTS)
    spice.progress(f"preamplifier pole {constant * 1e9:.2f} ns, gain {gain:.2f}")
    for bit in range(len(estimates)):
        spice.progress(f"threshold {bit}: {estimates[bit] * 1e3:7.1f} mV, error {errors[bit] * 1e3:5.1f} mV"
                       + (f", levels bracket it within {widths[bit] * 1e3:.1f} mV" if bracketed[bit] else ", never crossed"))
    print(f"preamp_pole_ns = {constant * 1e9:.3f}")
    if bracketed.all():
        print(f"threshold_error_mv = {errors.max() * 1e3:.2f}")
    else:
        spice.progress("a threshold was never crossed, so no threshold error is printed")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"tone: {error}", file=sys.stderr)
        sys.exit(1)

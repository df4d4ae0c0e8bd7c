"""Tone conversion of the whole modulator"""

import sys

from lullwake import decks, signals, spice, transient, trim
from lullwake.signals import MeasurementError

CLOCKS = 400
FIT_FIRST = 100
FIT_LAST = 399
TONE_HZ = 500e3
TONE_DBFS = -6
RELEASE = 40e-9
FIRST_RISE = 50e-9


def main():
    env = spice.Environment()
    trim1, trim2, _ = trim.search(env)

    # Drive a -6 dBFS tone, differential about vcm
    vinp, vinn = decks.tone_pair(env.params["vcm"], TONE_DBFS, TONE_HZ, FIRST_RISE)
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

    # Log the thresholds that the tone crossed
    # The outer codes are rare at -6 dBFS, so the threshold row has a run of its own.
    worst, _, constant = run.thresholds(FIT_FIRST, FIT_LAST, env.vdd)
    print(f"preamp_pole_ns = {constant * 1e9:.3f}")
    if worst is None:
        spice.progress("a threshold was never crossed in the tone")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"tone: {error}", file=sys.stderr)
        sys.exit(1)

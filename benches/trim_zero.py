"""Tone through the whole modulator with both trim codes at 0"""

import sys

import numpy as np

from lullwake import decks, signals, spice, transient
from lullwake.signals import MeasurementError

TRIM = 0
CLOCKS = 212
JUDGED_FIRST = 12
JUDGED_LENGTH = 100
TONE_HZ = 500e3
TONE_DBFS = -6
RELEASE = 40e-9
FIRST_RISE = 50e-9


def histogram(counts):
    """Clocks spent on each output code, 0 to 7 ones."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0:
        raise MeasurementError("histogram: need a flat record of output codes")
    if np.any(counts < 0) or np.any(counts > signals.LEVELS) or np.any(counts != np.round(counts)):
        raise MeasurementError("histogram: output codes must be whole counts from 0 to 7")
    return np.bincount(counts.astype(int), minlength=signals.LEVELS + 1)


def main():
    env = spice.Environment()

    # Run the -6 dBFS tone with both banks at code 0, as an unwritten trim register leaves them
    vinp, vinn = decks.tone_pair(env.params["vcm"], TONE_DBFS, TONE_HZ, FIRST_RISE)
    window = (FIRST_RISE + JUDGED_FIRST * decks.CLOCK_PERIOD, FIRST_RISE + CLOCKS * decks.CLOCK_PERIOD)
    run = transient.simulate(env, "trim_zero", vinp, vinn, decks.pd_pulse(env.vdd, RELEASE), FIRST_RISE, CLOCKS,
                             TRIM, TRIM, window)

    # Count the codes of the 100 clocks after the hold and of the next 100
    for label, first in (("", JUDGED_FIRST), ("late_", JUDGED_FIRST + JUDGED_LENGTH)):
        last = first + JUDGED_LENGTH - 1
        judged = run.counts[first:last + 1]
        found = histogram(judged)
        outer = found[0] + found[signals.LEVELS]
        spice.progress(f"clocks {first} to {last}, output codes 0 to 7: " + " ".join(str(count) for count in found))
        amplitude, _, _ = signals.sine_fit(signals.code_value(judged), TONE_HZ * decks.CLOCK_PERIOD)
        for code, count in enumerate(found):
            print(f"{label}output_code_{code}_clocks = {count}")
        print(f"{label}outer_codes_pct = {100 * outer / judged.size:.2f}")
        print(f"{label}amplitude_dbfs = {signals.dbfs(amplitude):.4f}")
        print(f"{label}v1_peak_v = {run.peak('v1p', 'v1n', first, last):.4f}")
        print(f"{label}v2_peak_v = {run.peak('v2p', 'v2n', first, last):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"trim_zero: {error}", file=sys.stderr)
        sys.exit(1)

"""Long coherent tone of the whole modulator"""

import sys

import numpy as np

from lullwake import decks, signals, spectrum, spice, transient, trim
from lullwake.signals import MeasurementError

SETTLE = 100
RECORD = 1024
CLOCKS = SETTLE + RECORD
TONE_BIN = 11
TONE_HZ = TONE_BIN / RECORD / decks.CLOCK_PERIOD
TONE_DBFS = -6
BANDS = {"750k": 750e3, "1300k": 1.3e6}
RELEASE = 40e-9
FIRST_RISE = 50e-9

# About two hours of CPU at typical, twice what the tone bench allows
TIMEOUT = 4 * 3600


def figures(codes, label):
    """SNDR of each band with the Hann window, and with the rectangular window for comparison."""
    found = {}
    for band, hertz in BANDS.items():
        for window, suffix in (("hann", ""), ("rectangular", "_rect")):
            value = spectrum.sndr_db(codes, TONE_BIN, hertz, 1 / decks.CLOCK_PERIOD, window)
            found[f"{label}sndr_{band}{suffix}_db"] = value
    found[f"{label}floor_750k_dbc"] = spectrum.floor_dbc(codes, TONE_BIN, 2, spectrum.band_bins(RECORD, BANDS["750k"], 1 / decks.CLOCK_PERIOD))
    return found


def main():
    env = spice.Environment()
    trim1, trim2, _ = trim.search(env)

    # Drive a coherent -6 dBFS tone for 1124 clocks
    vinp, vinn = decks.tone_pair(env.params["vcm"], TONE_DBFS, TONE_HZ, FIRST_RISE)
    window = (FIRST_RISE + SETTLE * decks.CLOCK_PERIOD, FIRST_RISE + CLOCKS * decks.CLOCK_PERIOD)
    spice.progress(f"{CLOCKS} clocks, tone {TONE_HZ / 1e3:.3f} kHz at {TONE_DBFS} dBFS, trim codes {trim1} and {trim2}")
    run = transient.simulate(env, "long_tone", vinp, vinn, decks.pd_pulse(env.vdd, RELEASE), FIRST_RISE, CLOCKS,
                             trim1, trim2, window, timeout=TIMEOUT)
    codes = run.codes[SETTLE:]
    np.savetxt(env.folder / "long_tone_codes.txt", run.codes, fmt="%.6f")

    # Run the ideal loop on the same tone, sampled at the rising edges
    tone = spectrum.coherent_tone(CLOCKS, TONE_BIN, RECORD, TONE_DBFS)
    ideal = spectrum.ideal_loop(tone)[SETTLE:]

    amplitude, _, _ = signals.sine_fit(codes, TONE_BIN / RECORD)
    print(f"amplitude_dbfs = {signals.dbfs(amplitude):.4f}")
    for name, value in {**figures(codes, ""), **figures(ideal, "ideal_")}.items():
        print(f"{name} = {value:.2f}")
    print(f"trim1_code = {trim1}")
    print(f"trim2_code = {trim2}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"long_tone: {error}", file=sys.stderr)
        sys.exit(1)

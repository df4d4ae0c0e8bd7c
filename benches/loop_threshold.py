"""Quantizer thresholds in the running loop"""

import sys

from lullwake import decks, spice, transient, trim
from lullwake.signals import MeasurementError

# At -6 dBFS the outer codes come about once in 700 clocks, so this run drives
# a larger tone of the 1.3 MHz band, which crosses every threshold many times.
CLOCKS = 180
JUDGED_FIRST = 30
TONE_HZ = 1.2e6
TONE_DBFS = -2
RELEASE = 40e-9
FIRST_RISE = 50e-9


def main():
    env = spice.Environment()
    trim1, trim2, _ = trim.search(env)

    # Drive the tone differential about vcm
    vinp, vinn = decks.tone_pair(env.params["vcm"], TONE_DBFS, TONE_HZ, FIRST_RISE)
    window = (FIRST_RISE + JUDGED_FIRST * decks.CLOCK_PERIOD, FIRST_RISE + CLOCKS * decks.CLOCK_PERIOD)
    run = transient.simulate(env, "loop_threshold", vinp, vinn, decks.pd_pulse(env.vdd, RELEASE), FIRST_RISE,
                             CLOCKS, trim1, trim2, window)

    # Judge every decision after the loop has started
    worst, widest, constant = run.thresholds(JUDGED_FIRST, CLOCKS - 1, env.vdd)
    print(f"preamp_pole_ns = {constant * 1e9:.3f}")
    print(f"v1_peak_v = {run.peak('v1p', 'v1n', JUDGED_FIRST, CLOCKS - 1):.4f}")
    print(f"v2_peak_v = {run.peak('v2p', 'v2n', JUDGED_FIRST, CLOCKS - 1):.4f}")
    print(f"trim1_code = {trim1}")
    print(f"trim2_code = {trim2}")
    if worst is None:
        raise MeasurementError("a threshold was never crossed, so the run gives no threshold error")
    print(f"threshold_error_mv = {worst * 1e3:.2f}")
    print(f"bracket_max_mv = {widest * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"loop_threshold: {error}", file=sys.stderr)
        sys.exit(1)

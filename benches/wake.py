"""Wake from power-down with a dc input"""

import sys

from lullwake import decks, signals, spice, transient, trim
from lullwake.signals import MeasurementError

RELEASE = 500e-9
FIRST_RISE = 510e-9
CLOCKS = 225
INPUT_FS = 0.5
WINDOW = (3.0e-6, 4.5e-6)
SETTLED = 1.7e-6
MEAN_LENGTH = 64
TOLERANCE = 0.01
FIRST_CLOCKS = 30


def main():
    env = spice.Environment()
    trim1, trim2, _ = trim.search(env)

    # Hold PD for 0.5 us with a dc input at half full scale
    vcm = env.params["vcm"]
    side = INPUT_FS * decks.FULL_SCALE / 2
    window = (RELEASE + WINDOW[0], RELEASE + WINDOW[1])
    run = transient.simulate(env, "wake", f"dc {vcm + side:g}", f"dc {vcm - side:g}", decks.pd_pulse(env.vdd, RELEASE),
                             FIRST_RISE, CLOCKS, trim1, trim2, window)

    # Judge every 64-clock mean that ends between 3.0 and 4.5 us after release
    means, ends = signals.judged_means(run.codes, run.instants - RELEASE, WINDOW[0], WINDOW[1], MEAN_LENGTH)
    if means.size < 10:
        raise MeasurementError("wake: too few 64-clock means in the judged window")
    error, index = signals.worst_deviation(means, INPUT_FS)
    spice.progress(f"worst mean {means[index]:.4f} FS at {ends[index] * 1e6:.3f} us, {means.size} means judged")

    # Date the settling from the last 64-clock mean that strays over 1% FS, and take the swings of the first clocks
    settle = signals.settle_time(run.codes, run.instants - RELEASE, INPUT_FS, TOLERANCE, MEAN_LENGTH)
    v1_peak = run.peak("v1p", "v1n", 0, FIRST_CLOCKS - 1)
    v2_peak = run.peak("v2p", "v2n", 0, FIRST_CLOCKS - 1)
    spice.progress(f"every 64-clock mean within 1% FS from {settle * 1e6:.3f} us after release; "
                   f"peak V1 {v1_peak:.3f} V and V2 {v2_peak:.3f} V in the first {FIRST_CLOCKS} clocks")

    # Take the signed static error over all clocks after the settling budget,
    # from the plain mean and from the first integrator's steps
    settled = run.instants - RELEASE >= SETTLED
    mean = signals.static_error(run.codes, run.instants - RELEASE, SETTLED, INPUT_FS)
    static = signals.held_code_error(run.at_samples("v1p", "v1n")[settled], run.codes[settled], INPUT_FS)
    spice.progress(f"static error {static * 100:+.4f}% FS from the integrator steps, {mean * 100:+.4f}% FS from "
                   f"the mean of {settled.sum()} codes")

    print(f"error_pct_fs = {error * 100:.4f}")
    print(f"static_error_pct_fs = {static * 100:.4f}")
    print(f"mean_error_pct_fs = {mean * 100:.4f}")
    print(f"settle_time_us = {settle * 1e6:.4f}")
    print(f"v1_peak_first_v = {v1_peak:.4f}")
    print(f"v2_peak_first_v = {v2_peak:.4f}")
    print(f"trim1_code = {trim1}")
    print(f"trim2_code = {trim2}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)

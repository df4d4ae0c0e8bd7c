"""Datasheet plots from a sign-off run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import tone  # noqa: E402
from lullwake import decks, signals, spice, transient, trim  # noqa: E402
from lullwake.signals import MeasurementError  # noqa: E402

CORNERS = ("typical", "slow", "fast")
FIT = slice(tone.FIT_FIRST, tone.FIT_LAST + 1)


def tone_plot(folder, output, label, vdd=1.2):
    """Output code and V2 of a tone run, with the sine fitted over the tone bench's clocks."""
    time, table = spice.read_table(folder / "tone" / "table.txt", transient.OUTPUTS + transient.INTERNAL)
    run = transient.Run(time, table, tone.FIRST_RISE, tone.CLOCKS, vdd, {})
    clocks = np.arange(run.codes.size)
    cycles = tone.TONE_HZ * decks.CLOCK_PERIOD
    amplitude, phase, offset = signals.sine_fit(run.codes[FIT], cycles)
    fitted = amplitude * np.cos(2 * np.pi * cycles * (clocks[FIT] - FIT.start) + phase) + offset

    # Draw the codes over V2
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.step(clocks, run.codes, where="post", linewidth=0.8, label="output code")
    top.plot(clocks[FIT], fitted, linewidth=1.5, label=f"sine fit, {signals.dbfs(amplitude):.2f} dBFS")
    top.set_ylabel("code (FS)")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot((time - tone.FIRST_RISE) / decks.CLOCK_PERIOD, table["v2p"] - table["v2n"], linewidth=0.6)
    bottom.set_ylabel("V2 (V)")
    bottom.set_xlabel("clock")
    bottom.set_xlim(0, tone.CLOCKS)
    figure.suptitle(f"-6 dBFS 500 kHz tone, typical corner\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)
    return signals.dbfs(amplitude)


def trim_plot(folders, output, label):
    """Both integrators' frequencies against trim code from each corner's search."""
    figure, (first, second) = plt.subplots(1, 2, figsize=(8, 3.5))
    for corner, folder in folders.items():
        path = folder / "trim_search.log"
        if not path.is_file():
            raise MeasurementError(f"missing trim search log {path}")
        found = trim.parse_ugf(path.read_text(), trim.CODES)
        trim1, trim2 = trim.choose(found)
        codes = list(trim.CODES)
        for axis, index, chosen in ((first, 0, trim1), (second, 1, trim2)):
            values = [found[code][index] / 1e6 for code in codes]
            line, = axis.plot(codes, values, marker="o", markersize=3, label=f"{corner}, code {chosen}")
            axis.plot([chosen], [found[chosen][index] / 1e6], marker="s", markersize=7, fillstyle="none",
                      color=line.get_color())
    first.axhline(decks.DESIGN_UGF1 / 1e6, color="gray", linestyle="--", linewidth=0.8, label="design")
    second.axhline(decks.DESIGN_UGF2 / 1e6, color="gray", linestyle="--", linewidth=0.8, label="design")
    first.set_xlabel("TRIM1 code")
    first.set_ylabel("integrator 1 unity-gain frequency (MHz)")
    second.set_xlabel("TRIM2 code")
    second.set_ylabel("integrator 2 slope frequency (MHz)")
    for axis in (first, second):
        axis.legend(fontsize=7)
    figure.suptitle(f"Trim search at 27 C and 1.2 V, chosen codes boxed\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the outputs of a finished sign-off run")
    parser.add_argument("run", type=Path, help="build/signoff/lullwake of a finished sign-off run")
    parser.add_argument("--label", required=True, help="the run that the plots come from, printed in their titles")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    tone = arguments.run / "spec" / "tone"
    folders = {corner: tone / corner for corner in CORNERS}
    missing = [str(folder) for folder in folders.values() if not folder.is_dir()]
    if missing:
        raise SystemExit(f"plots: missing tone run folders {missing}")

    # Draw the typical tone and every corner's search
    print(f"plots: reading {tone}")
    level = tone_plot(folders["typical"], arguments.out / "tone_typical.png", arguments.label)
    print(f"plots: tone_typical.png, fit {level:.2f} dBFS")
    trim_plot(folders, arguments.out / "trim_search.png", arguments.label)
    print("plots: trim_search.png")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)

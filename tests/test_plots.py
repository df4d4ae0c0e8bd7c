"""Datasheet plots from a sign-off run's folders"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import tone
from lullwake import decks, signals, transient

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def write_tone_table(folder, amplitude):
    """A tone table whose D pins carry a sine of the given amplitude, rounded to the code grid."""
    step = 0.5e-9
    stop = tone.FIRST_RISE + (tone.CLOCKS + 1) * decks.CLOCK_PERIOD
    time = np.arange(0, stop, step)
    clocks = np.arange(tone.CLOCKS)
    wanted = amplitude * np.sin(2 * np.pi * tone.TONE_HZ * decks.CLOCK_PERIOD * clocks + 0.3)
    counts = np.clip(np.rint((wanted * 7 + 7) / 2), 0, 7).astype(int)
    columns = {}
    for bit in range(7):
        level = np.zeros_like(time)
        for clock, count in enumerate(counts):
            edge = tone.FIRST_RISE + (clock + 0.5) * decks.CLOCK_PERIOD + 1e-9
            level[time >= edge] = VDD if count > bit else 0.0
        columns[f"d{bit}"] = level
    for name in transient.INTERNAL:
        columns[name] = 0.6 + 0.1 * np.sin(2 * np.pi * 1e6 * time)
    data = np.column_stack([value for name in transient.OUTPUTS + transient.INTERNAL
                            for value in (time, columns[name])])
    (folder / "tone").mkdir(parents=True)
    np.savetxt(folder / "tone" / "table.txt", data)
    return signals.dbfs(signals.sine_fit(signals.code_value(counts[tone.FIT_FIRST:]),
                                         tone.TONE_HZ * decks.CLOCK_PERIOD)[0])


def write_search_log(folder, scale):
    lines = [f"code {code} ugf1 {scale * decks.DESIGN_UGF1 * (1.32 - 0.045 * 7) / (1.32 - 0.045 * code):.6e} "
             f"imag2 {scale * decks.DESIGN_UGF2 / 1e6 * (1.32 - 0.045 * 7) / (1.32 - 0.045 * code):.6e}"
             for code in range(16)]
    (folder / "trim_search.log").write_text("\n".join(lines) + "\n")


def make_run(root, amplitude=0.5):
    folders = {corner: root / "spec" / "tone" / corner for corner in ("typical", "slow", "fast")}
    level = None
    for corner, scale in zip(folders, (1.0, 0.9, 1.1)):
        folders[corner].mkdir(parents=True)
        write_search_log(folders[corner], scale)
        if corner == "typical":
            level = write_tone_table(folders[corner], amplitude)
    return level


def plot(run, out):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "plots.py"), str(run), "--label", "test run", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def test_plots_draw_both_figures_and_print_the_fit(tmp_path):
    print("plots: a synthetic run at -6 dBFS")
    level = make_run(tmp_path / "run")
    result = plot(tmp_path / "run", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "tone_typical.png").stat().st_size > 1000
    assert (tmp_path / "trim_search.png").stat().st_size > 1000
    assert f"fit {level:.2f} dBFS" in result.stdout
    assert level == pytest.approx(-6.0, abs=0.5)


def test_plots_see_half_the_amplitude(tmp_path):
    level = make_run(tmp_path / "run", amplitude=0.25)
    result = plot(tmp_path / "run", tmp_path)
    assert result.returncode == 0, result.stderr
    assert f"fit {level:.2f} dBFS" in result.stdout
    assert level < -10


def test_plots_fail_on_a_missing_or_garbled_search(tmp_path):
    make_run(tmp_path / "run")
    log = tmp_path / "run" / "spec" / "tone" / "slow" / "trim_search.log"
    log.write_text(log.read_text().replace("code 9 ugf1", "code 9 ugf2"))
    assert plot(tmp_path / "run", tmp_path).returncode != 0
    log.unlink()
    assert plot(tmp_path / "run", tmp_path).returncode != 0


def test_plots_fail_without_a_corner(tmp_path):
    make_run(tmp_path / "run")
    for path in sorted((tmp_path / "run" / "spec" / "tone" / "fast").iterdir()):
        path.unlink()
    (tmp_path / "run" / "spec" / "tone" / "fast").rmdir()
    assert plot(tmp_path / "run", tmp_path).returncode != 0

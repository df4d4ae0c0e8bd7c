"""Op-amp start-up with the banks shorted through the hold"""

import sys

import numpy as np

from lullwake import decks, spice
from lullwake.netlist import logical_lines
from lullwake.signals import MeasurementError, settled_after

RELEASE = 100e-9
STOP = 700e-9
GRID = 0.5e-9
MAX_STEP = 1e-9
TIMEOUT = 1800
INPUT_FS = 0.5
TOLERANCE = 10e-3
FINAL_SPAN = 20e-9
STARTED = 0.1

# The banks are shorted, so the code barely matters; 7 is the capacitor nearest design
CODE = 7
COPY = "_hold"
SAVED = ["v1p", "v1n", "v2p", "v2n", "rst"]

# The reset devices of each integrator: the NMOS switches and the inverter that
# drives the PMOS switches, each with its gate on pd
RESET_GATES = {"integrator1": ("xpdinvn", "xpdinvp", "xrstnp", "xrstnn"),
               "integrator2": ("xpdinvn", "xpdinvp", "xrstnp", "xrstnn")}


def held_integrator(text, name):
    """A copy of an integrator whose bank reset takes its gate from a port of its own.

    The copy has a port reset after pd. The op-amp keeps pd, and the bank's
    reset switches and their inverter move from pd to reset.
    """
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise MeasurementError(f"expected one definition of {name}, found {len(starts)}")
    header = lines[starts[0]].split()
    if header.count("pd") != 1:
        raise MeasurementError(f"{name}: expected one port pd")
    ports = header[2:]
    ports.insert(ports.index("pd") + 1, "reset")
    body = []
    moved = set()
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            break
        if words[0].lower() in RESET_GATES[name]:
            if words[2] != "pd":
                raise MeasurementError(f"{name}: {words[0]} has its gate on {words[2]}, not pd")
            words[2] = "reset"
            moved.add(words[0].lower())
        body.append(" ".join(words))
    else:
        raise MeasurementError(f"{name} has no .ends")
    missing = set(RESET_GATES[name]) - moved
    if missing:
        raise MeasurementError(f"{name}: no reset device {', '.join(sorted(missing))}")
    return "\n".join([" ".join([".subckt", name + COPY] + ports)] + body + [f".ends {name + COPY}"])


def deck(env):
    """The loop filter released from PD with every DAC switch open and the banks shorted until the hold ends."""
    vdd = env.vdd
    vcm = env.params["vcm"]
    side = INPUT_FS * decks.FULL_SCALE / 2
    copies = [held_integrator(spice.circuit(name, env.root), name) for name in RESET_GATES]
    return "\n".join([
        "* op-amp start-up with the banks shorted through the hold",
        env.header.read_text(),
        f".include {env.netlist}",
        decks.parents(env.root, env.netlist),
        *copies,
        decks.loop_filter(env.root, vdd, env.params, f"dc {vcm + side:g}", f"dc {vcm - side:g}", CODE, CODE,
                          integrator1="integrator1" + COPY, integrator2="integrator2" + COPY,
                          pd=decks.pd_pulse(vdd, RELEASE), count=None, reset="rst"),
        ".options klu",
        ".save " + " ".join(f"v({node})" for node in SAVED),
        f".tran {GRID:g} {STOP:g} 0 {MAX_STEP:g}",
        ".control",
        "set noaskquit",
        "run",
        "linearize " + " ".join(f"v({node})" for node in SAVED),
        "wrdata table.txt " + " ".join(f"v({node})" for node in SAVED),
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


def main():
    env = spice.Environment()
    vdd = env.vdd
    vcm = env.params["vcm"]
    folder = env.folder / "start_up"
    spice.run(deck(env), folder, "start_up", timeout=TIMEOUT)
    time, table = spice.read_table(folder / "table.txt", SAVED)

    # Take the hold from the fall of rst through half VDD
    hold = settled_after(time, table["rst"], 0.0, vdd / 2, RELEASE) - RELEASE
    end = RELEASE + hold
    if end + FINAL_SPAN > time[-1]:
        raise MeasurementError("start up: the run ends too soon after the hold")
    spice.progress(f"hold ended {hold * 1e9:.1f} ns after PD fell")

    # Read both op-amps' output common mode as the hold ends
    window = (time >= end - FINAL_SPAN) & (time <= end)
    levels = {}
    for number, (plus, minus) in enumerate((("v1p", "v1n"), ("v2p", "v2n")), start=1):
        common = 0.5 * (table[plus] + table[minus])
        differential = table[plus] - table[minus]
        levels[number] = (float(np.mean(common[window])), float(np.mean(differential[window])), common, differential)
        spice.progress(f"OTA{number}: output common mode {levels[number][0]:.4f} V and differential "
                       f"{levels[number][1] * 1e3:+.2f} mV as the hold ends")
        print(f"ota{number}_common_mode_v = {levels[number][0]:.4f}")
    print(f"hold_ns = {hold * 1e9:.2f}")

    # Time OTA2's start-up against its level at the end of the hold
    common_level, differential_level, common, differential = levels[2]
    if abs(common_level - vcm) > STARTED:
        raise MeasurementError(f"OTA2 did not start before the hold ended: output common mode {common_level:.3f} V")
    inside = time <= end
    started = max(settled_after(time[inside], values[inside], level, TOLERANCE, RELEASE)
                  for values, level in ((common, common_level), (differential, differential_level))) - RELEASE
    margin = hold / started
    spice.progress(f"OTA2 started {started * 1e9:.1f} ns after PD fell, hold margin {margin:.3f}")
    print(f"ota2_start_ns = {started * 1e9:.2f}")
    print(f"hold_margin = {margin:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"start_up: {error}", file=sys.stderr)
        sys.exit(1)

"""Op-amp and CMFB loop gain in the integrators"""

import re
import sys
from pathlib import Path

import numpy as np

from lullwake import decks, spice, trim
from lullwake.netlist import MOS, logical_lines
from lullwake.signals import MeasurementError

CODES = range(16)
SWEEP = "dec 20 2meg 2g"
AMPLIFIERS = {"integrator1": "ota1", "integrator2": "ota2"}
SENSE = "cms"
COPY = "_loop"
KINDS = ("voltage", "current")
SESSION_LIMIT = 600


def subcircuit(text, name):
    """One .subckt definition from a netlist, as logical lines from .subckt to .ends."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1].lower() == name]
    if len(starts) != 1:
        raise MeasurementError(f"expected one definition of {name}, found {len(starts)}")
    for end in range(starts[0] + 1, len(lines)):
        word = lines[end].split()[0].lower()
        if word == ".ends":
            return lines[starts[0]:end + 1]
        if word == ".subckt":
            break
    raise MeasurementError(f"subcircuit {name} has no .ends")


def cell_of(line):
    """The subcircuit an X instance calls: its last word that is not a parameter."""
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower() if line[0].lower() == "x" and len(words) > 2 else None


def renamed(lines, name):
    """A subcircuit copy under a new name, ports unchanged."""
    header = lines[0].split()
    return [" ".join([header[0], name] + header[2:])] + lines[1:-1] + [f".ends {name}"]


def retarget(lines, cells):
    """Points instances at copied cells and returns the instance name of each."""
    result = []
    found = {}
    for line in lines:
        cell = cell_of(line)
        if cell in cells:
            if cell in found:
                raise MeasurementError(f"{cell} is instantiated more than once")
            words = line.split()
            index = max(position for position, word in enumerate(words) if word.lower() == cell)
            words[index] = cells[cell]
            found[cell] = words[0].lower()
            line = " ".join(words)
        result.append(line)
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise MeasurementError(f"no instance of {', '.join(missing)}")
    return result, found


def break_inputs(lines, amplifier):
    """Integrator copy with both op-amp inputs opened for double injection.

    The voltage sources sit in series between each virtual ground and its
    op-amp input (net_amp), and the current sources feed the virtual grounds.
    The n side carries the same excitation at 180 degrees.
    """
    body, found = retarget(lines[1:-1], {amplifier: amplifier + COPY})
    instance = found[amplifier]
    index = next(position for position, line in enumerate(body) if line.split()[0].lower() == instance)
    words = body[index].split()
    inp, inn = words[1], words[2]
    words[1], words[2] = f"{inp}_amp", f"{inn}_amp"
    body[index] = " ".join(words)
    return [lines[0]] + body + injection(inp, inn) + [lines[-1]], instance, (inp, inn)


def break_gates(lines, inp, inn):
    """Flat integrator copy with the gates on both virtual grounds opened for double injection.

    A drawn integrator has no op-amp instance to open, so the loop is opened
    at the transistors whose gates sit on the virtual grounds, the input pair.
    """
    body = []
    found = {inp.lower(): 0, inn.lower(): 0}
    for line in lines[1:-1]:
        words = line.split()
        if cell_of(line) in MOS and words[2].lower() in found:
            found[words[2].lower()] += 1
            words[2] = f"{words[2]}_amp"
            line = " ".join(words)
        body.append(line)
    missing = [net for net, count in found.items() if count == 0]
    if missing:
        raise MeasurementError(f"no transistor gate on the virtual ground {', '.join(missing)}")
    return [lines[0]] + body + injection(inp, inn) + [lines[-1]]


def injection(inp, inn):
    return [
        f"vloopp {inp} {inp}_amp dc 0 ac 0",
        f"vloopn {inn} {inn}_amp dc 0 ac 0 180",
        f"iloopp 0 {inp} dc 0 ac 0",
        f"iloopn 0 {inn} dc 0 ac 0 180",
    ]


def break_sense(lines, net=SENSE):
    """Op-amp copy with the CMFB loop opened at the gates that read the output common mode."""
    body = []
    gates = 0
    for line in lines[1:-1]:
        words = line.split()
        if cell_of(line) in MOS and words[2].lower() == net:
            words[2] = f"{net}_amp"
            gates += 1
            line = " ".join(words)
        body.append(line)
    if gates == 0:
        raise MeasurementError(f"no transistor gate on the CM sense net {net}")
    probes = [f"vsense {net} {net}_amp dc 0 ac 0", f"isense 0 {net} dc 0 ac 0"]
    return [lines[0]] + body + probes + [lines[-1]]


def definition(name, env):
    """A cell as simulated: from the leaf netlist, else from circuits/."""
    netlist = Path(env.netlist).read_text()
    if re.search(rf"(?im)^\.subckt\s+{name}\s", netlist):
        return subcircuit(netlist, name)
    return subcircuit(spice.circuit(name, env.root), name)


class Loop:
    """One opened loop, with the ngspice expressions of its two return ratios.

    With the voltage injected, Tv is minus the network-side voltage over the
    op-amp-side voltage. With 1 A injected, Ti is the current into the network
    over the current into the op-amp side.
    """

    def __init__(self, label, voltage, current, network, driven, into_amplifier):
        self.label = label
        self.voltage = voltage
        self.current = current
        self.tv = f"-({network})/({driven})"
        self.into_amplifier = into_amplifier


def loops(instances):
    """Per op-amp, its differential loop and its CMFB loop, by hierarchical name.

    Each entry is the integrator's deck instance, the hierarchical path and
    net of its CM sense, and the virtual grounds on the op-amp's inputs.
    """
    groups = []
    for number, (instance, sense, net, (inp, inn)) in enumerate(instances, start=1):
        groups.append([
            Loop(f"diff{number}",
                 [f"v.{instance}.vloopp", f"v.{instance}.vloopn"],
                 [f"i.{instance}.iloopp", f"i.{instance}.iloopn"],
                 f"v({instance}.{inp}) - v({instance}.{inn})",
                 f"v({instance}.{inp}_amp) - v({instance}.{inn}_amp)",
                 f"0.5 * (i(v.{instance}.vloopp) - i(v.{instance}.vloopn))"),
            Loop(f"cm{number}",
                 [f"v.{sense}.vsense"],
                 [f"i.{sense}.isense"],
                 f"v({sense}.{net})",
                 f"v({sense}.{net}_amp)",
                 f"i(v.{sense}.vsense)"),
        ])
    return groups


def netlist_copies(env):
    """Copies of the op-amps and integrators with every loop opened.

    An integrator from the leaf netlist that holds no op-amp instance is a
    drawn one, flat; its loops are opened at the gates, and the op-amp's
    instance name and inputs come from the schematic in circuits/.
    """
    text = []
    instances = []
    for (integrator, amplifier), deck_instance in zip(AMPLIFIERS.items(), ("xint1", "xint2")):
        lines = definition(integrator, env)
        if any(cell_of(line) == amplifier for line in lines[1:-1]):
            text += renamed(break_sense(definition(amplifier, env)), amplifier + COPY)
            lines, instance, nets = break_inputs(lines, amplifier)
            text += renamed(lines, integrator + COPY)
            instances.append((deck_instance, f"{deck_instance}.{instance}", SENSE, nets))
        else:
            schematic = subcircuit(spice.circuit(integrator, env.root), integrator)
            _, found = retarget(schematic[1:-1], {amplifier: amplifier})
            words = next(line.split() for line in schematic if line.split()[0].lower() == found[amplifier])
            nets = (words[1], words[2])
            sense = f"{found[amplifier]}_{SENSE}"
            lines = break_gates(break_sense(lines, sense), *nets)
            text += renamed(lines, integrator + COPY)
            instances.append((deck_instance, deck_instance, sense, nets))
    return "\n".join(text), loops(instances)


def loop_netlist(env, copies):
    """The loop filter with every loop opened and the servo, without analyses."""
    vcm = f"dc {env.params['vcm']:g}"
    return "\n".join([
        "* loop gain of both op-amps in their integrators",
        env.header.read_text(),
        f".include {env.netlist}",
        decks.parents(env.root, env.netlist),
        copies,
        decks.loop_filter(env.root, env.vdd, env.params, vcm, vcm, trim.START_CODE, trim.START_CODE,
                          integrator1="integrator1" + COPY, integrator2="integrator2" + COPY),
        trim.DC_HOLD,
    ])


def loop_control(vdd, groups, codes=CODES):
    """Every code, both injection kinds and both op-amps in one session.

    The differential and CMFB loops of an op-amp are excited in the same run.
    They couple only through the small asymmetry of the DAC switch states, and
    sharing the run halves the operating points.
    """
    lines = [".control", "set noaskquit"]
    for code in codes:
        lines += trim.code_changes(vdd, code, code)
        for group in groups:
            for kind in KINDS:
                sources = [source for loop in group for source in (loop.voltage if kind == "voltage" else loop.current)]
                lines += [f"alter @{source}[acmag]=1" for source in sources]
                lines.append(f"ac {SWEEP}")
                for loop in group:
                    if kind == "voltage":
                        lines.append(f"let gain = {loop.tv}")
                    else:
                        lines += [f"let inner = {loop.into_amplifier}", "let gain = (1 - inner) / inner"]
                    lines += [
                        "let re = real(gain)",
                        "let im = imag(gain)",
                        f"wrdata {table_name(loop.label, kind, code)} re im",
                    ]
                lines.append("destroy all")
                lines += [f"alter @{source}[acmag]=0" for source in sources]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def solve(env, netlist, control, name):
    """The trim search's two KLU sessions, with this bench's own time limit."""
    return trim.solve(env, netlist, control, name, SESSION_LIMIT)


def table_name(label, kind, code):
    return f"{label}_{kind}_{code:02d}.txt"


def read_gain(folder, label, kind, code):
    frequency, table = spice.read_table(Path(folder) / table_name(label, kind, code), ["re", "im"])
    return frequency, table["re"] + 1j * table["im"]


def tian(tv, ti):
    """Loop gain from the voltage and current return ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape or tv.ndim != 1 or tv.size < 2:
        raise MeasurementError(f"loop gain: voltage and current records differ ({tv.shape}, {ti.shape})")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasurementError("loop gain: record holds a non-finite value")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Worst phase margin over the unity-gain crossings, and its frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise MeasurementError(f"phase margin: frequency and gain differ ({frequency.shape}, {gain.shape})")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(gain == 0):
        raise MeasurementError("phase margin: record holds a non-finite or zero value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("phase margin: frequencies must be positive and rising")
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if level[0] <= 0:
        raise MeasurementError(f"phase margin: gain {level[0]:.1f} dB at {frequency[0]:.3g} Hz is already below one")
    if level[-1] >= 0:
        raise MeasurementError(f"phase margin: gain {level[-1]:.1f} dB at {frequency[-1]:.3g} Hz is still above one")

    # Interpolate each downward crossing in log frequency
    worst = None
    for k in np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0)):
        step = level[k] / (level[k] - level[k + 1])
        crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** step
        margin = (180 + phase[k] + step * (phase[k + 1] - phase[k]) + 180) % 360 - 180
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(crossing))
    return worst


def lowest(margins):
    """The code with the lowest margin; ties go to the lower code."""
    if not margins:
        raise MeasurementError("no phase margins to compare")
    code = min(margins, key=lambda c: (margins[c][0], c))
    return code, margins[code][0], margins[code][1]


def main():
    env = spice.Environment()
    copies, groups = netlist_copies(env)
    spice.progress(f"{env.corner}: Tian double injection on the two integrators alone, CMFB loops opened at the "
                   f"{SENSE} gates, differential and CMFB injections of one op-amp share each run")

    # Run every code and injection in one session
    solve(env, loop_netlist(env, copies), loop_control(env.vdd, groups), "loops")

    # Combine the two injections per loop and code
    margins = {}
    for loop in (loop for group in groups for loop in group):
        margins[loop.label] = {}
        for code in CODES:
            frequency, tv = read_gain(env.folder, loop.label, "voltage", code)
            other, ti = read_gain(env.folder, loop.label, "current", code)
            if not np.array_equal(frequency, other):
                raise MeasurementError(f"{loop.label} code {code}: the two injections used different frequencies")
            try:
                margins[loop.label][code] = phase_margin(frequency, tian(tv, ti))
            except MeasurementError as error:
                raise MeasurementError(f"{loop.label} code {code}: {error}") from None
            margin, crossing = margins[loop.label][code]
            spice.progress(f"{loop.label} code {code:2d}: {margin:6.2f} deg at {crossing / 1e6:8.2f} MHz")

    code1, pm1, f1 = lowest(margins["diff1"])
    code2, pm2, f2 = lowest(margins["diff2"])
    common = [(label, *lowest(margins[label])) for label in ("cm1", "cm2")]
    label, code_cm, pm_cm, f_cm = min(common, key=lambda entry: (entry[2], entry[0]))
    spice.progress(f"lowest CMFB margin in {label} at code {code_cm}, crossing {f_cm / 1e6:.2f} MHz")

    print(f"pm1_min_deg = {pm1:.3f}")
    print(f"pm1_code = {code1}")
    print(f"f1_mhz = {f1 / 1e6:.3f}")
    print(f"pm2_min_deg = {pm2:.3f}")
    print(f"pm2_code = {code2}")
    print(f"f2_mhz = {f2 / 1e6:.3f}")
    print(f"pm_cm_min_deg = {pm_cm:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"loops: {error}", file=sys.stderr)
        sys.exit(1)

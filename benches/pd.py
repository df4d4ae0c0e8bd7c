"""Power-down current of each block, clock stopped"""

import re
import sys
from pathlib import Path

from lullwake import decks, spice
from lullwake.signals import MeasurementError

SETTLE = 2e-6
AVERAGE = 0.5e-6
SHARED = ("vdd", "vrefp", "vrefn")
LOGIC = [f"d{bit}" for bit in range(7)] + [f"{group}{bit}" for group in ("gpp", "gnp", "gpn", "gnn") for bit in range(7)]


def flattened_top(root):
    """The top's instances at deck level, each block on its own supply and reference ammeters."""
    text = (Path(root) / "circuits" / "lullwake.sp").read_text()
    body = re.search(r"(?ms)^\.subckt lullwake\b.*?$\n(.*?)^\.ends", text)
    if not body:
        raise MeasurementError("circuits/lullwake.sp: no lullwake subcircuit")
    # Join continuation lines, leaving out those of the subcircuit's port list
    joined = []
    for line in body.group(1).splitlines():
        if line.startswith("+"):
            if joined:
                joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())

    # Split the shared nets per instance
    blocks = []
    result = []
    for line in joined:
        words = line.split()
        name = words[0].lower()
        if not name.startswith("x"):
            raise MeasurementError(f"circuits/lullwake.sp: unexpected top-level line '{line}'")
        nets = ["0" if net == "vss" else net for net in words[1:]]
        if not words[-1].startswith("cparasitic") and "c=" not in line:
            blocks += [(name, net) for net in SHARED if net in nets]
            nets = [f"{net}_{name}" if net in SHARED else net for net in nets]
        result.append(" ".join([name] + nets))
    if not blocks:
        raise MeasurementError("circuits/lullwake.sp: no blocks found")
    for block, net in blocks:
        result.append(f"vam_{net}_{block} {net} {net}_{block} 0")
    return blocks, "\n".join(result)


def main():
    env = spice.Environment()
    blocks, top = flattened_top(env.root)
    pins = decks.pins(env.vdd, env.params, f"dc {env.params['vcm']:g}", f"dc {env.params['vcm']:g}", "dc 0",
                      f"dc {env.vdd:g}", 0, 0)

    # Replace the modulator instance with its flattened copy
    pins = "\n".join(line for line in pins.splitlines() if not line.startswith("xdut "))
    stop = SETTLE + AVERAGE
    ammeters = [f"vam_{net}_{block}" for block, net in blocks]
    lines = [
        "* power-down current",
        env.header.read_text(),
        f".include {env.netlist}",
        "\n".join(line for line in decks.parents(env.root, env.netlist).splitlines() if not line.endswith("lullwake.sp")),
        pins,
        top,
        ".save " + " ".join(f"i({meter})" for meter in ammeters) + " " + " ".join(f"v({node})" for node in LOGIC)
        + " i(vvdd) i(vvrefp) i(vvrefn)",
        f".tran 10n {stop:g}",
        ".control",
        "set noaskquit",
        "run",
    ]
    for meter in ammeters + ["vvdd", "vvrefp", "vvrefn"]:
        lines.append(f"meas tran a_{meter} avg i({meter}) from={SETTLE:g} to={stop:g}")
        lines.append(f"echo \"current {meter} $&a_{meter}\"")
    for node in LOGIC:
        lines.append(f"meas tran l_{node} find v({node}) at={stop:g}")
        lines.append(f"echo \"level {node} $&l_{node}\"")
    lines += [".endc", ".end", ""]
    log = spice.run("\n".join(lines), env.folder, "pd")

    # Collect currents and levels
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("current", "level"):
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise MeasurementError(f"pd: unreadable line '{line}'") from None
    needed = ammeters + ["vvdd", "vvrefp", "vvrefn"] + LOGIC
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasurementError(f"pd: no value for {missing[:5]}")

    total = sum(abs(values[source]) for source in ("vvdd", "vvrefp", "vvrefn"))
    mid = sum(1 for node in LOGIC if 0.1 * env.vdd < values[node] < 0.9 * env.vdd)
    print(f"current_ua = {total * 1e6:.4f}")
    for block in dict(blocks):
        block_total = sum(abs(values[f"vam_{net}_{name}"]) for name, net in blocks if name == block)
        print(f"{block[1:]}_ua = {block_total * 1e6:.4f}")
    print(f"mid_nodes = {mid}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"pd: {error}", file=sys.stderr)
        sys.exit(1)

"""ngspice runs inside command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .signals import MeasurementError

# A singular-matrix warning during gmin stepping is not listed: the solver
# recovers from it, and a run that does not recover still ends in an error
IC_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$")
FAILURE = re.compile(r"(?i)\berror\b|timestep too small|simulation interrupted")


class Environment:
    """The corner and files that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.corner = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.params = {name: float(environ[f"SIGNOFF_{name.upper()}"]) for name in ("vcm", "vrefp", "vrefn", "ibias")}
        except KeyError as missing:
            raise MeasurementError(f"signoff variable {missing} is not set") from None
        self.root = Path(environ.get("ROOT", Path(__file__).resolve().parent.parent))

    def header_at(self, temp, vdd):
        """The corner's header with temperature and supply replaced, model lines kept."""
        text = self.header.read_text()
        text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        text, vdds = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if temps != 1 or vdds != 1:
            raise MeasurementError(f"header {self.header}: expected one .temp and one vdd line, found {temps} and {vdds}")
        return text


def circuit(name, root):
    """A parent block's netlist, for decks that include the levels above the leaf cells."""
    path = Path(root) / "circuits" / f"{name}.sp"
    if not path.is_file():
        raise MeasurementError(f"missing circuit {path}")
    return path.read_text()


def failures(text):
    """Log lines that void a run."""
    return [line for line in text.splitlines() if FAILURE.search(line)]


def run(deck_text, folder, name, timeout=3600):
    """Runs one deck in batch mode and returns its log; any failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    progress(f"running {deck.name} in {folder}")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{deck}: ngspice took more than {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    bad = failures(result.stdout + result.stderr)
    if result.returncode != 0 or bad:
        raise MeasurementError(f"{deck}: ngspice failed (exit {result.returncode}): {'; '.join(bad[:3])}")
    return log.read_text()


def operating_point(netlist, folder, name, timeout=600):
    """A netlist's operating point as .nodeset lines for another session of the same netlist."""
    text = "\n".join([netlist, ".control", "set noaskquit", "op", f"wrnodev {name}.ic", "rusage all", ".endc", ".end", ""])
    run(text, folder, name, timeout)
    return nodesets_from(Path(folder) / f"{name}.ic")


def nodesets_from(path):
    """.nodeset lines from a file that ngspice's wrnodev wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing node voltages {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        match = IC_LINE.match(line)
        if not match:
            raise MeasurementError(f"{path}: unreadable line '{raw}'")
        node, value = match.groups()
        try:
            float(value)
        except ValueError:
            raise MeasurementError(f"{path}: unreadable voltage in '{raw}'") from None

        # Skip device-internal nodes, which a nodeset cannot name
        if "#" in node:
            continue
        lines.append(f".nodeset v({node})={value}")
    if not lines:
        raise MeasurementError(f"{path}: no node voltages")
    return "\n".join(lines)


def read_table(path, columns):
    """A wrdata file: pairs of (time, value) columns, one pair for each vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing table {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable table ({error})") from None
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise MeasurementError(f"{path}: expected {2 * len(columns)} columns, got shape {data.shape}")
    time = data[:, 0]
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)

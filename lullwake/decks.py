"""Decks around the whole modulator"""

import re
from pathlib import Path

CLOCK_PERIOD = 20e-9
FULL_SCALE = 0.8
PARENTS = ("integrator1", "integrator2", "quantizer", "lullwake")
DESIGN_UGF1 = 1 / (2 * 3.141592653589793 * 40e3 * 1.25e-12)
DESIGN_UGF2 = 1 / (2 * 3.141592653589793 * 20e3 * 1.22e-12)


def parents(root, netlist):
    """Includes of the levels above the leaf cells, leaving out those that the leaf netlist defines.

    A drawn block comes from the leaf netlist as its extracted, flat
    netlist, so its own file in circuits/ must not be included a second time.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"missing leaf netlist {netlist}")
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist.read_text())}
    lines = []
    for name in PARENTS:
        path = Path(root) / "circuits" / f"{name}.sp"
        if not path.is_file():
            raise FileNotFoundError(f"missing circuit {path}")
        if name not in defined:
            lines.append(f".include {path}")
    return "\n".join(lines)


def bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} outside 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def sources(vdd, params, vinp, vinn, clock, pd, trim1, trim2):
    """Bench sources for every input pin, as the architecture's bench conventions give them."""
    lines = [
        "* supplies and references",
        f"vvdd vdd_src 0 {vdd:g}",
        "rvdd vdd_src vdd 0.5",
        f"vvrefp vrefp_src 0 {params['vrefp']:g}",
        "rvrefp vrefp_src vrefp 2",
        f"vvrefn vrefn_src 0 {params['vrefn']:g}",
        "rvrefn vrefn_src vrefn 2",
        f"iibias 0 ibias {params['ibias']:g}",
        "ribias ibias 0 10meg",
        "cibias ibias 0 1p",
        "* signal, clock and control",
        f"vvinp vinp_src 0 {vinp}",
        "rvinp vinp_src vinp 50",
        f"vvinn vinn_src 0 {vinn}",
        "rvinn vinn_src vinn 50",
        f"vclk clk_src 0 {clock}",
        "rclk clk_src clk 50",
        f"vpd pd_src 0 {pd}",
        "rpd pd_src pd 1k",
    ]
    for bank, code in (("trim1", trim1), ("trim2", trim2)):
        for bit, value in enumerate(bits(code)):
            lines.append(f"v{bank}_{bit} {bank}_{bit}_src 0 {value * vdd:g}")
            lines.append(f"r{bank}_{bit} {bank}_{bit}_src {bank}_{bit} 1k")
    return lines


def pins(vdd, params, vinp, vinn, clock, pd, trim1, trim2):
    """Bench sources for every pin, the logic's input load and the modulator."""
    lines = sources(vdd, params, vinp, vinn, clock, pd, trim1, trim2)
    lines.append("* logic input load")
    lines += [f"cd{bit} d{bit} 0 10f" for bit in range(7)]
    lines.append("* modulator")
    lines.append("xdut vdd 0 vinp vinn vrefp vrefn ibias clk pd " + " ".join(f"trim1_{b}" for b in range(4)) + " "
                 + " ".join(f"trim2_{b}" for b in range(4)) + " " + " ".join(f"d{b}" for b in range(7)) + " lullwake")
    return "\n".join(lines)


def clock_pulse(vdd, first_rise):
    return f"pulse(0 {vdd:g} {first_rise:g} 100p 100p {CLOCK_PERIOD / 2 - 100e-12:g} {CLOCK_PERIOD:g})"


def tone_pair(vcm, dbfs, frequency, start):
    """Input sources of a differential tone about vcm, dbfs of full scale, starting at start."""
    side = 10 ** (dbfs / 20) * FULL_SCALE / 2
    return (f"sin({vcm:g} {side:g} {frequency:g} {start:g})",
            f"sin({vcm:g} {-side:g} {frequency:g} {start:g})")


def pd_pulse(vdd, release):
    """PD high from the start, falling at the release time."""
    return f"pwl(0 {vdd:g} {release:g} {vdd:g} {release + 100e-12:g} 0)"


# Static DAC code of the loop-filter benches: the smallest imbalance, one unit
STATIC_COUNT = 4
GATES = ("gpp", "gnp", "gpn", "gnn")


def gate_lines(vdd, count=STATIC_COUNT):
    """Bench sources holding the 28 DAC gate lines at a thermometer count, each through 1 kohm.

    A count of None opens every switch, as the quantizer does in PD and during its hold.
    """
    if count is not None and not 0 <= count <= 7:
        raise ValueError(f"thermometer count {count} outside 0 to 7")
    lines = []
    for unit in range(7):
        # A unit that is on puts its p side on VREFP and its n side on VREFN
        if count is None:
            levels = {"gpp": True, "gnp": False, "gpn": True, "gnn": False}
        else:
            on = unit < count
            levels = {"gpp": not on, "gnp": not on, "gpn": on, "gnn": on}
        for gate in GATES:
            lines.append(f"v{gate}{unit} {gate}{unit}_src 0 {levels[gate] * vdd:g}")
            lines.append(f"r{gate}{unit} {gate}{unit}_src {gate}{unit} 1k")
    return "\n".join(lines)


def gate_nets():
    return " ".join(f"{gate}{unit}" for gate in GATES for unit in range(7))


def top_wiring(root, nets):
    """The top's estimated wire loads on the given nets, at deck level."""
    path = Path(root) / "circuits" / "lullwake.sp"
    if not path.is_file():
        raise FileNotFoundError(f"missing circuit {path}")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if len(words) >= 4 and words[0].lower().startswith("x") and words[3].lower() == "cparasitic":
            if words[1] in nets:
                lines.append(" ".join([words[0], words[1], "0" if words[2] == "vss" else words[2]] + words[3:]))
    return "\n".join(lines)


def loop_filter(root, vdd, params, vinp, vinn, trim1, trim2, integrator1="integrator1", integrator2="integrator2",
                pd="0", count=STATIC_COUNT, reset=None):
    """The two integrators alone, biased by the bias block, with their real loads.

    Integrator 1 drives integrator 2, and integrator 2 drives the quantizer's
    input side with its comparator clock held low. With reset set, both
    integrators take one more port after pd, driven by that output of the
    quantizer's power block (rst or rstn).
    """
    if reset not in (None, "rst", "rstn"):
        raise ValueError(f"reset must be rst or rstn of the quantizer's power block, not {reset}")
    controls = "pd" if reset is None else f"pd {reset}"
    lines = [
        "* supplies and references",
        f"vvdd vdd_src 0 {vdd:g}",
        "rvdd vdd_src vdd 0.5",
        f"vvrefp vrefp_src 0 {params['vrefp']:g}",
        "rvrefp vrefp_src vrefp 2",
        f"vvrefn vrefn_src 0 {params['vrefn']:g}",
        "rvrefn vrefn_src vrefn 2",
        f"iibias 0 ibias {params['ibias']:g}",
        "ribias ibias 0 10meg",
        "cibias ibias 0 1p",
        "* signal, comparator clock and control",
        f"vvinp vinp_src 0 {vinp}",
        "rvinp vinp_src vinp 50",
        f"vvinn vinn_src 0 {vinn}",
        "rvinn vinn_src vinn 50",
        "vckc ckc_src 0 0",
        "rckc ckc_src ckc 50",
        f"vpd pd_src 0 {pd}",
        "rpd pd_src pd 1k",
    ]
    for bank, code in (("trim1", trim1), ("trim2", trim2)):
        for bit, value in enumerate(bits(code)):
            lines.append(f"v{bank}_{bit} {bank}_{bit}_src 0 {value * vdd:g}")
            lines.append(f"r{bank}_{bit} {bank}_{bit}_src {bank}_{bit} 1k")
    lines += [
        "* DAC gate lines at a static code",
        gate_lines(vdd, count),
        "* bias, integrators and the quantizer's input side",
        "xbias ibias ib1 ib2 ib3 pd vdd 0 bias",
        f"xint1 vinp vinn v1p v1n vrefp vrefn vcm {gate_nets()} "
        + " ".join(f"trim1_{bit}" for bit in range(4)) + f" ib1 {controls} vdd 0 {integrator1}",
        f"xint2 v1p v1n v2p v2n vrefp vrefn vcm {gate_nets()} "
        + " ".join(f"trim2_{bit}" for bit in range(4)) + f" ib2 {controls} vdd 0 {integrator2}",
        "xfront v2p v2n vrefp vrefn vcm ckc ib3 pd " + " ".join(f"q{bit}" for bit in range(7)) + " vdd 0 quantizer_front",
    ]
    if reset is not None:
        lines.append("xpower pd pdn rst rstn ib3 vddg vdd 0 quantizer_power")
    lines += [
        "* top-level wiring",
        top_wiring(root, ("v1p", "v1n", "v2p", "v2n", "vcm")),
    ]
    return "\n".join(lines)

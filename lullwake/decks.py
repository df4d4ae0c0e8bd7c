"""Decks around the whole modulator"""

from pathlib import Path

CLOCK_PERIOD = 20e-9
FULL_SCALE = 0.8
PARENTS = ("integrator1", "integrator2", "quantizer", "lullwake")
DESIGN_UGF1 = 1 / (2 * 3.141592653589793 * 40e3 * 1.25e-12)
DESIGN_UGF2 = 1 / (2 * 3.141592653589793 * 20e3 * 1.22e-12)


def parents(root):
    lines = []
    for name in PARENTS:
        path = Path(root) / "circuits" / f"{name}.sp"
        if not path.is_file():
            raise FileNotFoundError(f"missing circuit {path}")
        lines.append(f".include {path}")
    return "\n".join(lines)


def bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} outside 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def pins(vdd, params, vinp, vinn, clock, pd, trim1, trim2):
    """Bench sources for every pin, as the architecture's bench conventions give them."""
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
    lines.append("* logic input load")
    lines += [f"cd{bit} d{bit} 0 10f" for bit in range(7)]
    lines.append("* modulator")
    lines.append("xdut vdd 0 vinp vinn vrefp vrefn ibias clk pd " + " ".join(f"trim1_{b}" for b in range(4)) + " "
                 + " ".join(f"trim2_{b}" for b in range(4)) + " " + " ".join(f"d{b}" for b in range(7)) + " lullwake")
    return "\n".join(lines)


def clock_pulse(vdd, first_rise):
    return f"pulse(0 {vdd:g} {first_rise:g} 100p 100p {CLOCK_PERIOD / 2 - 100e-12:g} {CLOCK_PERIOD:g})"


def pd_pulse(vdd, release):
    """PD high from the start, falling at the release time."""
    return f"pwl(0 {vdd:g} {release:g} {vdd:g} {release + 100e-12:g} 0)"

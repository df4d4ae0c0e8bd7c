"""DAC charge error against the code sequence"""

import sys

import numpy as np

from lullwake import charge, decks, spectrum, spice
from lullwake.signals import MeasurementError

START = 25
CLOCKS = 130
FIRST_RISE = 5e-9
DECISION = 3e-9
TONE_BIN = 11
RECORD = 1024
TONE_DBFS = -6
# Counts 3 and 4 alternate until the sequence starts
HOLD_COUNTS = (3, 4)


def code_sequence():
    """Thermometer counts of the ideal loop on the long tone."""
    codes = spectrum.ideal_loop(spectrum.coherent_tone(CLOCKS, TONE_BIN, RECORD, TONE_DBFS))
    return np.rint((codes * 7 + 7) / 2).astype(int)


def d_sources(counts, vdd):
    """PWL sources on the flip-flop inputs, each count settling 3 ns after its rising edge."""
    held = [HOLD_COUNTS[index % 2] for index in range(START)]
    lines = []
    for bit in range(7):
        points = [(0.0, vdd if held[0] > bit else 0.0)]
        for index, count in enumerate(held + list(counts)):
            edge = FIRST_RISE + index * decks.CLOCK_PERIOD + DECISION
            level = vdd if count > bit else 0.0
            if level != points[-1][1]:
                points += [(edge, points[-1][1]), (edge + 100e-12, level)]
        text = " ".join(f"{time * 1e9:.3f}n {value:g}" for time, value in points)
        lines.append(f"vq{bit} q{bit} 0 pwl({text})")
    return lines


def deck(env, counts):
    vdd = env.vdd
    gates = decks.gate_nets()
    stop = FIRST_RISE + (START + len(counts) + 2) * decks.CLOCK_PERIOD
    lines = [
        "* DAC charge against the code sequence",
        env.header.read_text(),
        f".include {env.netlist}",
        f".include {env.root}/circuits/dac1.sp",
        f".include {env.root}/circuits/quantizer.sp",
        "* supplies and references",
        f"vvdd vdd_src 0 {vdd:g}",
        "rvdd vdd_src vdd 0.5",
        f"vvrefp vrefp_src 0 {env.params['vrefp']:g}",
        "rvrefp vrefp_src vrefp 2",
        f"vvrefn vrefn_src 0 {env.params['vrefn']:g}",
        "rvrefn vrefn_src vrefn 2",
        "* delayed-start bias into the diode of quantizer_front",
        f"vbias bias_supply 0 {vdd:g}",
        f"ibq bias_supply ibq {env.params['ibias']:g}",
        "xmbias ibq ibq 0 0 sg13_lv_nmos w=4u l=1u ng=2",
        "* clock and power-down",
        f"vclk clk_src 0 {decks.clock_pulse(vdd, FIRST_RISE)}",
        "rclk clk_src clk 50",
        f"vpd pd_src 0 pwl(0 {vdd:g} 2n {vdd:g} 2.1n 0)",
        "rpd pd_src pd 1k",
        "* comparator decisions (bench sources)",
        *d_sources(counts, vdd),
        "* power, clock, flip-flops and drivers of the quantizer",
        "xpower pd pdn rst rstn ibq vddg vdd 0 quantizer_power",
        "xclock clk ckp ckn ckc rst vddg 0 quantizer_clock",
    ]
    for bit in range(7):
        lines.append(f"xdff{bit} q{bit} ff{bit} ffn{bit} ckp ckn rst rstn vddg 0 quantizer_dff")
        lines.append(f"xdriver{bit} ff{bit} ffn{bit} gpp{bit} gnp{bit} gpn{bit} gnn{bit} d{bit} rst rstn vddg vdd 0 quantizer_driver")
        lines.append(f"cd{bit} d{bit} 0 10f")
        for gate in decks.GATES:
            lines.append(f"xcw{gate}{bit} {gate}{bit} 0 cparasitic c=60f")
    saved = "i(vground1p) i(vground1n) i(vground2p) i(vground2n) v(vddg) v(clk)"
    lines += [
        "* both DACs into virtual grounds held at vcm (bench probes)",
        f"vground1p out1p 0 {env.params['vcm']:g}",
        f"vground1n out1n 0 {env.params['vcm']:g}",
        f"vground2p out2p 0 {env.params['vcm']:g}",
        f"vground2n out2n 0 {env.params['vcm']:g}",
        f"xdac1 out1p out1n vrefp vrefn {gates} vdd 0 dac1",
        f"xdac2 out2p out2n vrefp vrefn {gates} vdd 0 dac2",
        f".save {saved}",
        ".options reltol=1e-4",
        f".tran 0.05n {stop:g} 0 0.1n",
        ".control",
        "set noaskquit",
        "run",
        f"wrdata table.txt {saved}",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def report(label, residual, rest, terms):
    spice.progress(f"{label}: residual {np.std(residual) * 100:.3f}% of a level step rms, "
                   f"{np.std(rest) * 100:.3f}% after the ISI terms")
    for name, value in terms.items():
        spice.progress(f"{label}: {name} {value * 100:+.4f}% of a level step")
    print(f"{label}_isi_rms_pct = {np.std(residual) * 100:.4f}")
    print(f"{label}_isi_rest_pct = {np.std(rest) * 100:.4f}")


def main():
    env = spice.Environment()
    counts = code_sequence()
    spice.run(deck(env, counts), env.folder / "dac_isi", "dac_isi", timeout=3600)
    data = np.loadtxt(env.folder / "dac_isi" / "table.txt")
    time = data[:, 0]
    first_edge = FIRST_RISE + START * decks.CLOCK_PERIOD
    for dac, (plus, minus) in {"dac1": (1, 3), "dac2": (5, 7)}.items():
        charges = charge.clock_charges(time, data[:, plus] - data[:, minus], first_edge, counts.size)
        report(dac, *charge.regress(charges[20:], counts[20:]))
    vddg = data[:, 9]
    print(f"vddg_min_v = {vddg[time > first_edge].min():.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"dac_isi: {error}", file=sys.stderr)
        sys.exit(1)

"""DAC charge error against the code sequence"""

import sys

import numpy as np

from lullwake import decks, spectrum, spice
from lullwake.signals import MeasurementError

START = 25
CLOCKS = 180
FIRST_RISE = 5e-9
DECISION = 3e-9
TONE_BIN = 11
RECORD = 1024
TONE_DBFS = -6
HOLD_COUNT = 4

# TRIM1 that the search picks at typical; the integrator run is made at typical only
INTEGRATOR_TRIM = 7
C1 = 1.25e-12


def code_sequence():
    """Thermometer counts of the ideal loop on the long tone."""
    codes = spectrum.ideal_loop(spectrum.coherent_tone(CLOCKS, TONE_BIN, RECORD, TONE_DBFS))
    return np.rint((codes * 7 + 7) / 2).astype(int)


def d_sources(counts, vdd):
    """PWL sources on the flip-flop inputs, each count settling 3 ns after its rising edge."""
    lines = []
    for bit in range(7):
        points = [(0.0, vdd if HOLD_COUNT > bit else 0.0)]
        for index, count in enumerate(counts):
            edge = FIRST_RISE + (START + index) * decks.CLOCK_PERIOD + DECISION
            level = vdd if count > bit else 0.0
            if level != points[-1][1]:
                points += [(edge, points[-1][1]), (edge + 100e-12, level)]
        text = " ".join(f"{time * 1e9:.3f}n {value:g}" for time, value in points)
        lines.append(f"vq{bit} q{bit} 0 pwl({text})")
    return lines


def tone_sources(vcm):
    """Input tone one clock behind the codes, so that the integrator only holds the loop's error."""
    side = 10 ** (TONE_DBFS / 20) * decks.FULL_SCALE / 2
    delay = FIRST_RISE + (START + 1) * decks.CLOCK_PERIOD
    frequency = TONE_BIN / RECORD / decks.CLOCK_PERIOD
    return [
        f"vvinp vinp_src 0 sin({vcm:g} {side:g} {frequency:g} {delay:g})",
        "rvinp vinp_src vinp 50",
        f"vvinn vinn_src 0 sin({vcm:g} {-side:g} {frequency:g} {delay:g})",
        "rvinn vinn_src vinn 50",
    ]


def deck(env, counts, integrator=False):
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
        f"vbias bias_supply 0 {vdd:g}",
        f"ibq bias_supply ibq {env.params['ibias']:g}" if not integrator else f"iibias 0 ibias {env.params['ibias']:g}",
        "xmbias ibq ibq 0 0 sg13_lv_nmos w=4u l=1u ng=2",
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
    if integrator:
        lines += [
            "* integrator 1 with its real DAC, R2 of integrator 2 to a held virtual ground",
            f".include {env.root}/circuits/integrator1.sp",
            f".include {env.root}/circuits/ota1.sp",
            f".include {env.root}/circuits/capbank1.sp",
            "xbias ibias ib1 ib2 ibq pd vdd 0 bias",
            *tone_sources(env.params["vcm"]),
            f"vvcm vcm 0 {env.params['vcm']:g}",
            *[f"vtrim{bit} t{bit} 0 {((INTEGRATOR_TRIM >> bit) & 1) * vdd:g}" for bit in range(4)],
            f"xint1 vinp vinn v1p v1n vrefp vrefn vcm {gates} t0 t1 t2 t3 ib1 pd vdd 0 integrator1",
            "xcwv1p v1p 0 cparasitic c=30f",
            "xcwv1n v1n 0 cparasitic c=30f",
            "xr2p v1p out2p 0 rppd w=0.5u l=38.83u",
            "xr2n v1n out2n 0 rppd w=0.5u l=38.83u",
            f"vground2p out2p 0 {env.params['vcm']:g}",
            f"vground2n out2n 0 {env.params['vcm']:g}",
            f"xdac2 out2p out2n vrefp vrefn {gates} vdd 0 dac2",
            ".save v(v1p) v(v1n) v(vinp) v(vinn) v(vddg) v(clk)",
        ]
        saved = "v(v1p) v(v1n) v(vinp) v(vinn) v(vddg) v(clk)"
    else:
        lines += [
            "* both DACs into virtual grounds held at vcm (bench probes)",
            f"vground1p out1p 0 {env.params['vcm']:g}",
            f"vground1n out1n 0 {env.params['vcm']:g}",
            f"vground2p out2p 0 {env.params['vcm']:g}",
            f"vground2n out2n 0 {env.params['vcm']:g}",
            f"xdac1 out1p out1n vrefp vrefn {gates} vdd 0 dac1",
            f"xdac2 out2p out2n vrefp vrefn {gates} vdd 0 dac2",
            ".save i(vground1p) i(vground1n) i(vground2p) i(vground2n) v(vddg) v(clk)",
        ]
        saved = "i(vground1p) i(vground1n) i(vground2p) i(vground2n) v(vddg) v(clk)"
    lines += [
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


def clock_charges(time, current, count):
    """Charge of a current in each clock, from one rising edge to the next."""
    edges = FIRST_RISE + (START + np.arange(count + 1)) * decks.CLOCK_PERIOD
    if edges[-1] > time[-1]:
        raise MeasurementError("transient ends before the last clock")
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(edges, time, cumulative))


def regress(charges, counts, inputs=None):
    """Each clock's charge error in level steps, after the linear response to the last three codes, and the ISI terms' share.

    Returns the residual of the linear fit, what is left once the ISI terms
    join the fit, and each ISI term's coefficient, all in level steps.
    """
    counts = np.asarray(counts, dtype=float)
    if charges.size != counts.size or counts.size < 20:
        raise MeasurementError("ISI fit: need equal records of at least 20 clocks")
    current, last, before = counts[2:], counts[1:-1], counts[:-2]
    step = current - last
    linear = np.column_stack([np.ones(current.size), current, last, before]
                             + ([] if inputs is None else [np.asarray(inputs, dtype=float)[2:]]))
    target = charges[2:]
    coefficients, *_ = np.linalg.lstsq(linear, target, rcond=None)
    level = coefficients[1] + coefficients[2] + coefficients[3]
    if not np.isfinite(level) or level == 0:
        raise MeasurementError("ISI fit: the charge does not follow the code")
    residual = target - linear @ coefficients
    features = {"|step|": np.abs(step), "step|step|": step * np.abs(step), "(count-3.5)|step|": (current - 3.5) * np.abs(step)}
    basis = np.column_stack([linear] + list(features.values()))
    full, *_ = np.linalg.lstsq(basis, target, rcond=None)
    rest = target - basis @ full
    return residual / level, rest / level, dict(zip(features, full[linear.shape[1]:] / level))


def report(label, residual, rest, terms):
    spice.progress(f"{label}: residual {np.std(residual) * 100:.3f}% of a level step rms, "
                   f"{np.std(rest) * 100:.3f}% after the ISI terms")
    for name, value in terms.items():
        spice.progress(f"{label}: {name} {value * 100:+.4f}% of a level step")
    print(f"{label}_isi_rms_pct = {np.std(residual) * 100:.4f}")
    print(f"{label}_isi_rest_pct = {np.std(rest) * 100:.4f}")


def main():
    integrator = sys.argv[1:] == ["integrator"]
    env = spice.Environment()
    counts = code_sequence()
    name = "integrator_isi" if integrator else "dac_isi"
    spice.run(deck(env, counts, integrator), env.folder / name, name, timeout=3600)
    data = np.loadtxt(env.folder / name / "table.txt")
    time = data[:, 0]
    if integrator:
        # Charge from the steps of V1 between rising edges, and the input's own charge
        edges = FIRST_RISE + (START + np.arange(counts.size + 1)) * decks.CLOCK_PERIOD
        v1 = np.interp(edges, time, data[:, 1] - data[:, 3])
        charges = C1 * np.diff(v1)
        inputs = clock_charges(time, data[:, 5] - data[:, 7], counts.size)
        report("integrator1", *regress(charges[20:], counts[20:], inputs[20:]))
        spice.progress(f"V1 between {v1.min():.3f} and {v1.max():.3f} V")
    else:
        for dac, (plus, minus) in {"dac1": (1, 3), "dac2": (5, 7)}.items():
            charges = clock_charges(time, data[:, plus] - data[:, minus], counts.size)
            report(dac, *regress(charges[20:], counts[20:]))
    vddg = data[:, 9]
    print(f"vddg_min_v = {vddg[time > FIRST_RISE + START * decks.CLOCK_PERIOD].min():.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"dac_isi: {error}", file=sys.stderr)
        sys.exit(1)

"""Capacitor-bank trim search"""

import math
from pathlib import Path

from . import decks, spice
from .netlist import expanded, klu_nodesets
from .signals import MeasurementError

SEARCH_TEMP = 27
SEARCH_VDD = 1.2
CODES = range(16)
# Every bank switch is on at code 0. From there Newton reaches any code's
# point in about 14 iterations, while a switch that had to turn on from the
# nodesets of its off state took about 700.
START_CODE = 0
SESSION_LIMIT = 1800

# The search only ranks codes 4.5% apart, so ten points a decade serve; a
# single held code is measured on the fine sweep. Both sweeps hold 1 MHz as
# an inner point.
COARSE = "dec 10 100k 20meg"
FINE = "dec 100 100k 20meg"

# Integrator 2 is trimmed to its integrator slope, |imag(H2)| at 1 MHz times
# 1 MHz, against 1/(2 pi R2 C2). Read at its unity-gain point instead, OTA2's
# lag turns part of Rz's real response into imaginary part, and the reading
# came out 14% high. At 1 MHz that share is about 0.25%, and the finite-gain
# pole lies far below.
SLOPE_FREQUENCY = 1e6

# A bench servo holds each integrator's differential dc point with the loop
# open. It feeds the virtual grounds through a 1 s low-pass, so it leaves the
# common mode alone and is negligible above a few hertz. Its current is
# limited to 20 uA, twice the largest DAC imbalance, so that Newton cannot
# settle where it drives a saturated op-amp's inputs beyond the rails.
DC_HOLD = """* differential dc servo (bench only)
eservo1 servo1_in 0 v1p v1n 1
rservo1 servo1_in servo1 1meg
cservo1 servo1 0 1u
bservo1p 0 xint1.xp i = 20u * tanh(v(servo1) / 20m)
bservo1n xint1.xn 0 i = 20u * tanh(v(servo1) / 20m)
eservo2 servo2_in 0 v2p v2n 1
rservo2 servo2_in servo2 1meg
cservo2 servo2 0 1u
bservo2p 0 xint2.yp i = 20u * tanh(v(servo2) / 20m)
bservo2n xint2.yn 0 i = 20u * tanh(v(servo2) / 20m)
"""

# Start Newton at the intended state: both integrators at the common mode,
# the servo at rest and the comparators' latches cleared
INTEGRATOR_NODES = ["v1p", "v1n", "v2p", "v2n", "xint1.xp", "xint1.xn", "xint2.yp", "xint2.yn"]


def nodesets(vcm):
    return (".nodeset " + " ".join(f"v({node})={vcm:g}" for node in INTEGRATOR_NODES) + " "
            + " ".join(f"v(q{bit})=0" for bit in range(7)) + " "
            + " ".join(f"v({node})=0" for node in ("servo1", "servo2", "servo1_in", "servo2_in")))


def code_changes(vdd, trim1, trim2):
    """Control lines that set both banks' codes."""
    lines = []
    for bank, code in (("trim1", trim1), ("trim2", trim2)):
        for bit, value in enumerate(decks.bits(code)):
            lines.append(f"alter v{bank}_{bit} dc = {value * vdd:g}")
    return lines


def ugf_netlist(env, header, vdd):
    """The loop filter with a differential AC input and the servo, without analyses."""
    params = env.params
    vinp = f"dc {params['vcm']:g} ac 0.5"
    vinn = f"dc {params['vcm']:g} ac 0.5 180"
    return "\n".join([
        "* trim search on the loop filter",
        header,
        f".include {env.netlist}",
        decks.parents(env.root, env.netlist),
        decks.loop_filter(env.root, vdd, params, vinp, vinn, START_CODE, START_CODE),
        DC_HOLD,
    ])


def ugf_control(vdd, pairs, sweep=COARSE):
    """AC runs at each pair of codes, printing one line each."""
    lines = [".control", "set noaskquit"]
    for index, (trim1, trim2) in enumerate(pairs):
        lines += code_changes(vdd, trim1, trim2)
        lines += [
            f"ac {sweep}",
            "let h1 = (v(v1p) - v(v1n)) / (v(vinp) - v(vinn))",
            "let h1db = db(h1)",
            "let h2 = (v(v2p) - v(v2n)) / (v(v1p) - v(v1n))",
            "let h2c = abs(imag(h2))",
            "meas ac ugf1 when h1db = 0",
            f"meas ac imag2 find h2c at={SLOPE_FREQUENCY:g}",
            f"echo \"code {index} ugf1 $&ugf1 imag2 $&imag2\"",
            "destroy all",
        ]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def solve(env, netlist, control, name, timeout=SESSION_LIMIT, seed=None):
    """Runs a session of analyses with Newton started at the netlist's own operating point.

    From the guessed state an operating point of the loop filter takes about
    800 Newton iterations with gmin stepping. A short session therefore
    solves it once and writes its node voltages, and the main session sets
    them as nodesets, so that each code's point takes a few iterations. Both
    sessions use KLU, which factors the extracted integrator's AC matrix about
    twenty times faster than the default solver. KLU cannot take a nodeset on
    a net that joins only rppd ends, so the main session keeps the nodesets on
    transistor nets alone.

    seed names an earlier session of the same loop filter at another
    temperature or supply (the trim search's). Its short session's node
    voltages on transistor nets then start the short session here in place
    of the guess. At slow, -40 C and 1.14 V, gmin and source stepping from
    the guess failed, and Newton from the search's point at 27 C and 1.2 V
    converged without stepping (benches' design notes).
    """
    lines = expanded(netlist)
    if seed:
        first = klu_nodesets(spice.nodesets_from(Path(env.folder) / f"{seed}_start.ic"), lines)
    else:
        first = nodesets(env.params["vcm"])
    guess = "\n".join([netlist, first, ".options klu"])
    start = spice.operating_point(guess, env.folder, f"{name}_start")
    kept = klu_nodesets(start, lines)
    spice.progress(f"main session on KLU with {len(kept.splitlines())} of {len(start.splitlines())} nodesets, "
                   "those on transistor nets")
    return spice.run("\n".join([netlist, kept, ".options klu", control]), env.folder, name, timeout)


def parse_ugf(log, codes):
    """Each code's integrator 1 unity-gain frequency and integrator 2 slope frequency from the search log.

    The slope frequency is |imag(H2)| at SLOPE_FREQUENCY times that frequency.
    """
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "code" and words[2] == "ugf1" and words[4] == "imag2":
            try:
                ugf1, imag2 = float(words[3]), float(words[5])
                found[int(words[1])] = (ugf1, imag2 * SLOPE_FREQUENCY)
            except ValueError:
                raise MeasurementError(f"trim search: unreadable line '{line}'") from None
            if not (math.isfinite(ugf1) and math.isfinite(imag2)) or ugf1 <= 0 or imag2 <= 0:
                raise MeasurementError(f"trim search: unusable values in '{line}'")
    missing = [code for code in codes if code not in found]
    if missing:
        raise MeasurementError(f"trim search: no result for codes {missing}")
    return found


def closest(ugf_by_code, design):
    """Code whose frequency lies closest to design; codes 0 and 15 mean the bank ran out."""
    if not ugf_by_code:
        raise MeasurementError("trim search: no codes measured")
    code = min(ugf_by_code, key=lambda c: (abs(ugf_by_code[c] / design - 1), c))
    return code


def choose(found):
    """TRIM1 from integrator 1's frequencies, TRIM2 from integrator 2's; a code at either end fails."""
    trim1 = closest({code: pair[0] for code, pair in found.items()}, decks.DESIGN_UGF1)
    trim2 = closest({code: pair[1] for code, pair in found.items()}, decks.DESIGN_UGF2)
    for name, code in (("TRIM1", trim1), ("TRIM2", trim2)):
        if code in (CODES[0], CODES[-1]):
            raise MeasurementError(f"trim search: {name} landed on code {code}, the end of the bank")
    return trim1, trim2


SEARCH_SESSION = "trim_search"


def search(env):
    """Codes for both banks at 27 C and 1.2 V for the corner's process."""
    header = env.header_at(SEARCH_TEMP, SEARCH_VDD)
    log = solve(env, ugf_netlist(env, header, SEARCH_VDD), ugf_control(SEARCH_VDD, [(code, code) for code in CODES]),
                SEARCH_SESSION)
    found = parse_ugf(log, CODES)
    for code in CODES:
        spice.progress(f"code {code:2d}: integrator1 {found[code][0] / 1e6:.3f} MHz, "
                       f"integrator2 slope {found[code][1] / 1e6:.3f} MHz")
    trim1, trim2 = choose(found)
    spice.progress(f"chosen TRIM1 {trim1}, TRIM2 {trim2}")
    return trim1, trim2, found

"""Capacitor-bank trim search"""

from . import decks, spice
from .signals import MeasurementError

SEARCH_TEMP = 27
SEARCH_VDD = 1.2
CODES = range(16)

# The search only ranks codes 4.5% apart, so ten points a decade serve; a
# single held code is measured on the fine sweep.
COARSE = "dec 10 1meg 20meg"
FINE = "dec 100 1meg 20meg"

# A bench servo holds each integrator's differential dc point with the loop
# open. It feeds the virtual grounds through a 1 s low-pass, so it leaves the
# common mode alone and is negligible above a few hertz. Its current is
# limited to 20 uA, twice the largest DAC imbalance, so that Newton cannot
# settle where it drives a saturated op-amp's inputs beyond the rails.
DC_HOLD = """* differential dc servo (bench only)
eservo1 servo1_in 0 xdut.v1p xdut.v1n 1
rservo1 servo1_in servo1 1meg
cservo1 servo1 0 1u
bservo1p 0 xdut.xint1.xp i = 20u * tanh(v(servo1) / 20m)
bservo1n xdut.xint1.xn 0 i = 20u * tanh(v(servo1) / 20m)
eservo2 servo2_in 0 xdut.v2p xdut.v2n 1
rservo2 servo2_in servo2 1meg
cservo2 servo2 0 1u
bservo2p 0 xdut.xint2.yp i = 20u * tanh(v(servo2) / 20m)
bservo2n xdut.xint2.yn 0 i = 20u * tanh(v(servo2) / 20m)
"""

# Start Newton at the intended state: every output code bit low, both
# integrators at 0.6 V and the servo at rest. Without it some codes converge
# to a spurious point with the virtual grounds beyond the rails.
INTEGRATOR_NODES = ["xdut.v1p", "xdut.v1n", "xdut.v2p", "xdut.v2n", "xdut.xint1.xp", "xdut.xint1.xn",
                    "xdut.xint2.yp", "xdut.xint2.yn"]
NODESETS = (".nodeset " + " ".join(f"v(d{bit})=0" for bit in range(7)) + " "
            + " ".join(f"v({node})=0.6" for node in INTEGRATOR_NODES) + " "
            + " ".join(f"v({node})=0" for node in ("servo1", "servo2", "servo1_in", "servo2_in")))


def ugf_deck(env, header, vdd, pairs, sweep=COARSE):
    """AC runs of both integrators at each pair of codes, printing one line each."""
    params = env.params
    vinp = f"dc {params['vcm']:g} ac 0.5"
    vinn = f"dc {params['vcm']:g} ac 0.5 180"
    body = decks.pins(vdd, params, vinp, vinn, "dc 0", "dc 0", 0, 0)
    lines = [
        "* trim search",
        header,
        f".include {env.netlist}",
        decks.parents(env.root),
        body,
        DC_HOLD,
        NODESETS,
        # Stopped latches leave floating nodes, and 1 Tohm left some codes without
        # an operating point; 1 Gohm is 0.004% of R1
        ".options rshunt=1e9",
        ".control",
        "set noaskquit",
    ]
    for index, pair in enumerate(pairs):
        for bank, code in zip(("trim1", "trim2"), pair):
            for bit, value in enumerate(decks.bits(code)):
                lines.append(f"alter v{bank}_{bit} dc = {value * vdd:g}")
        lines += [
            f"ac {sweep}",
            "let h1 = (v(xdut.v1p) - v(xdut.v1n)) / (v(vinp) - v(vinn))",
            "let h1db = db(h1)",
            "let h2 = (v(xdut.v2p) - v(xdut.v2n)) / (v(xdut.v1p) - v(xdut.v1n))",
            "let h2c = abs(imag(h2))",
            "meas ac ugf1 when h1db = 0",
            "meas ac ugf2 when h2c = 1",
            f"echo \"code {index} ugf1 $&ugf1 ugf2 $&ugf2\"",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_ugf(log, codes):
    """Each code's two unity-gain frequencies from the search log."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "code" and words[2] == "ugf1" and words[4] == "ugf2":
            try:
                found[int(words[1])] = (float(words[3]), float(words[5]))
            except ValueError:
                raise MeasurementError(f"trim search: unreadable line '{line}'") from None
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


def search(env):
    """Codes for both banks at 27 C and 1.2 V for the corner's process."""
    header = env.header_at(SEARCH_TEMP, SEARCH_VDD)
    log = spice.run(ugf_deck(env, header, SEARCH_VDD, [(code, code) for code in CODES]), env.folder, "trim_search")
    found = parse_ugf(log, CODES)
    trim1 = closest({code: pair[0] for code, pair in found.items()}, decks.DESIGN_UGF1)
    trim2 = closest({code: pair[1] for code, pair in found.items()}, decks.DESIGN_UGF2)
    for code in CODES:
        spice.progress(f"code {code:2d}: integrator1 {found[code][0] / 1e6:.3f} MHz, integrator2 {found[code][1] / 1e6:.3f} MHz")
    spice.progress(f"chosen TRIM1 {trim1}, TRIM2 {trim2}")
    for name, code in (("TRIM1", trim1), ("TRIM2", trim2)):
        if code in (0, 15):
            raise MeasurementError(f"trim search: {name} landed on code {code}, the end of the bank")
    return trim1, trim2, found

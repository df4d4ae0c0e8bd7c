"""First-integrator unity-gain frequency with the trim held"""

import sys

from lullwake import decks, spice, trim
from lullwake.signals import MeasurementError


def main():
    env = spice.Environment()
    trim1, trim2, _ = trim.search(env)

    # Measure at the row's temperature and supply with the codes held, Newton starting from the search's point
    netlist = trim.ugf_netlist(env, env.header.read_text(), env.vdd)
    log = trim.solve(env, netlist, trim.ugf_control(env.vdd, [(trim1, trim2)], trim.FINE), "ugf_point",
                     seed=trim.SEARCH_SESSION)
    found = trim.parse_ugf(log, [0])
    ugf1 = found[0][0]
    spice.progress(f"integrator1 {ugf1 / 1e6:.4f} MHz at {env.temp:g} C, {env.vdd:g} V, design {decks.DESIGN_UGF1 / 1e6:.4f} MHz")

    print(f"error_pct = {abs(ugf1 / decks.DESIGN_UGF1 - 1) * 100:.4f}")
    print(f"ugf1_mhz = {ugf1 / 1e6:.4f}")
    print(f"trim1_code = {trim1}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, FileNotFoundError) as error:
        print(f"ugf: {error}", file=sys.stderr)
        sys.exit(1)

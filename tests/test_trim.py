"""Trim search parsing and choice"""

import math

import pytest

from lullwake import decks, trim
from lullwake.signals import MeasurementError


def test_closest_picks_nearest_in_both_orders():
    design = 3.0e6
    assert trim.closest({4: 3.2e6, 5: 2.95e6, 6: 2.7e6}, design) == 5
    assert trim.closest({6: 2.7e6, 5: 2.95e6, 4: 3.2e6}, design) == 5


def test_parse_reads_each_code_and_refuses_gaps():
    print("two codes, integrator 2 read as |imag(H2)| at 1 MHz")
    log = "noise\ncode 0 ugf1 3.1e6 imag2 6.4\ncode 1 ugf1 3.0e6 imag2 6.3\n"
    found = trim.parse_ugf(log, [0, 1])
    assert found[0] == pytest.approx((3.1e6, 6.4e6))
    assert found[1] == pytest.approx((3.0e6, 6.3e6))
    with pytest.raises(MeasurementError, match="no result for codes"):
        trim.parse_ugf(log, [0, 1, 2])


@pytest.mark.parametrize("line", [
    "code 0 ugf1 3.1e6x imag2 6.4",
    "code 0 ugf1 3.1e6 imag2 6.4e",
    "code 0 ugf1 3.1e6 imag2 nan",
    "code 0 ugf1 3.1e6 imag2 -6.4",
    "code 0 ugf1 3.1e6 imag2 0",
])
def test_parse_refuses_garbled_values(line):
    with pytest.raises(MeasurementError):
        trim.parse_ugf(line + "\n", [0])


def test_parse_ignores_the_old_unity_gain_line():
    print("a line with ugf2 instead of imag2 is not a result")
    with pytest.raises(MeasurementError, match="no result for codes"):
        trim.parse_ugf("code 0 ugf1 3.1e6 ugf2 6.4e6\n", [0])


def test_slope_frequency_is_where_the_sweeps_hold_a_point():
    for sweep in (trim.COARSE, trim.FINE):
        kind, points, start, stop = sweep.split()
        start = float(start.replace("k", "e3").replace("meg", "e6"))
        stop = float(stop.replace("meg", "e6"))
        assert kind == "dec" and start < trim.SLOPE_FREQUENCY < stop
        assert (int(points) * math.log10(trim.SLOPE_FREQUENCY / start)) == pytest.approx(
            round(int(points) * math.log10(trim.SLOPE_FREQUENCY / start)))


def test_bits_order_is_least_significant_first():
    assert decks.bits(1) == [1, 0, 0, 0]
    assert decks.bits(8) == [0, 0, 0, 1]
    with pytest.raises(ValueError):
        decks.bits(16)


def test_design_frequencies():
    assert decks.DESIGN_UGF1 == pytest.approx(3.183e6, rel=1e-3)
    assert decks.DESIGN_UGF2 == pytest.approx(6.523e6, rel=1e-3)


def capacitor(code):
    """Bank capacitor of design against its code, code 0 the largest."""
    return 1.32 - 0.045 * code


def sweep(centre1, centre2, scale1=1.0, scale2=1.0):
    """Frequencies of both integrators rising with the code, each at design on its centre code times a scale."""
    return {code: (scale1 * decks.DESIGN_UGF1 * capacitor(centre1) / capacitor(code),
                   scale2 * decks.DESIGN_UGF2 * capacitor(centre2) / capacitor(code)) for code in trim.CODES}


def test_start_code_has_every_bank_switch_on():
    print("a clear bit closes its switches, so the search starts from code 0")
    assert trim.START_CODE == 0
    assert decks.bits(trim.START_CODE) == [0, 0, 0, 0]


def test_sweep_rises_with_the_code():
    found = sweep(7, 8)
    assert found[7][0] == pytest.approx(decks.DESIGN_UGF1)
    assert found[0][0] < found[7][0] < found[15][0]
    assert found[15][0] / found[0][0] == pytest.approx(1.32 / 0.645)


def test_choose_takes_each_bank_from_its_own_integrator():
    # Integrator 1 crosses design at code 7, integrator 2 at code 8
    found = sweep(7, 8)
    assert trim.choose(found) == (7, 8)
    swapped = {code: (pair[1] * decks.DESIGN_UGF1 / decks.DESIGN_UGF2, pair[0] * decks.DESIGN_UGF2 / decks.DESIGN_UGF1)
               for code, pair in found.items()}
    assert trim.choose(swapped) == (8, 7)


def test_choose_takes_integrator2_from_its_slope():
    print("integrator 2 slope frequencies from imag(H2) at 1 MHz, design between codes 7 and 8")
    imag = {7: 0.98 * decks.DESIGN_UGF2 / trim.SLOPE_FREQUENCY, 8: 1.025 * decks.DESIGN_UGF2 / trim.SLOPE_FREQUENCY}
    for order in ((7, 8), (8, 7)):
        log = "".join(f"code {code} ugf1 {decks.DESIGN_UGF1 * (1 + 0.01 * code):g} imag2 {imag[code]:.6g}\n"
                      for code in order)
        found = trim.parse_ugf(log, [7, 8])
        assert trim.closest({code: pair[1] for code, pair in found.items()}, decks.DESIGN_UGF2) == 7
    imag = {7: 0.97 * decks.DESIGN_UGF2 / trim.SLOPE_FREQUENCY, 8: 1.02 * decks.DESIGN_UGF2 / trim.SLOPE_FREQUENCY}
    found = trim.parse_ugf("".join(f"code {code} ugf1 3e6 imag2 {imag[code]:.6g}\n" for code in (8, 7)), [7, 8])
    assert trim.closest({code: pair[1] for code, pair in found.items()}, decks.DESIGN_UGF2) == 8


def test_choose_fails_at_either_end_of_a_bank():
    print("a slow integrator needs the smallest capacitor, code 15; a fast one the largest, code 0")
    with pytest.raises(MeasurementError, match="TRIM1 landed on code 15"):
        trim.choose(sweep(15, 8, scale1=0.9))
    with pytest.raises(MeasurementError, match="TRIM2 landed on code 0"):
        trim.choose(sweep(7, 0, scale2=1.2))


NETLIST = """* a transistor net and a resistor-only net
xm1 out in 0 0 sg13_lv_nmos w=1u l=1u
r1 in mid 1k
r2 mid 0 1k
"""


class FakeEnv:
    def __init__(self, folder):
        self.folder = folder
        self.params = {"vcm": 0.6}


def capture(monkeypatch):
    decks_run = {}

    def operating_point(text, folder, name):
        decks_run["start"] = text
        return ".nodeset v(out)=0.5"

    def run(text, folder, name, timeout):
        decks_run["main"] = text
        return ""
    monkeypatch.setattr(trim.spice, "operating_point", operating_point)
    monkeypatch.setattr(trim.spice, "run", run)
    return decks_run


def test_solve_starts_from_the_guess_without_a_seed(tmp_path, monkeypatch):
    decks_run = capture(monkeypatch)
    trim.solve(FakeEnv(tmp_path), NETLIST, ".control\n.endc", "point")
    assert "v(v1p)=0.6" in decks_run["start"] and ".options klu" in decks_run["start"]


def test_solve_starts_from_the_seed_on_transistor_nets(tmp_path, monkeypatch):
    # The slow point at -40 C and 1.14 V failed from the guess and was solved from the search's point
    (tmp_path / "trim_search_start.ic").write_text(
        "* Intermediate Transient Solution\n.ic v(out) = 0.41\n.ic v(in) = 0.6\n.ic v(mid) = 0.3\n")
    decks_run = capture(monkeypatch)
    trim.solve(FakeEnv(tmp_path), NETLIST, ".control\n.endc", "point", seed=trim.SEARCH_SESSION)
    start = decks_run["start"]
    assert ".nodeset v(out)=0.41" in start and ".nodeset v(in)=0.6" in start
    assert "v(mid)" not in start and "v(v1p)" not in start


def test_solve_refuses_a_missing_seed(tmp_path, monkeypatch):
    capture(monkeypatch)
    with pytest.raises(MeasurementError):
        trim.solve(FakeEnv(tmp_path), NETLIST, ".control\n.endc", "point", seed=trim.SEARCH_SESSION)

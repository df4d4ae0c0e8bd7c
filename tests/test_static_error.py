"""The static-error deck reaches code 6 from the solution at code 5.

Two separate operating points once let a mismatch sample at typical settle
at code 6 on a second solution with the servo at its 20 uA limit, which read
6.1 % FS. The deck now walks the switched unit in one dc sweep.
"""
from pathlib import Path
import re

DECK = Path(__file__).resolve().parents[1] / "benches" / "static_error.sp"


def control(text):
    return text[text.index(".control"):text.index(".endc")]


def test_one_sweep_walks_from_code_5_to_code_6():
    block = control(DECK.read_text())
    assert re.search(r"^dc vcode 0 1 0\.\d+\s*$", block, re.M)
    assert not re.search(r"^\s*op\s*$", block, re.M)
    assert "reset" not in block.split()


def test_both_ends_are_read_from_the_sweep():
    block = control(DECK.read_text())
    assert "@bservon[i][0]" in block
    assert "@bservon[i][last]" in block

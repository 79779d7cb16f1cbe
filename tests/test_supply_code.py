# ------------------------------------------------------------------------------
# test_supply_code.py  power bench runs the typical part's trimmed code
# ------------------------------------------------------------------------------

import pathlib
import re

from rxamp import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent


def deck_code(text):
    """Trim code that a deck's host resistors hold, from their vdd or ground ends."""
    bits = {}
    for bit, level in re.findall(r"^rtrim(\d)\s+trim\d\s+(vdd|0)\s", text, re.M):
        bits[int(bit)] = 1 if level == "vdd" else 0
    assert sorted(bits) == [0, 1, 2, 3], "every trim pin needs one host resistor"
    return sum(value << bit for bit, value in bits.items())


def test_deck_code_of_a_known_deck():
    text = "rtrim3  trim3 0   1k\nrtrim2  trim2 vdd 1k\nrtrim1  trim1 0   1k\nrtrim0  trim0 vdd 1k\n"
    assert deck_code(text) == 5


def test_supply_bench_runs_the_typical_parts_code():
    typical = trim.typical_choice()
    assert deck_code((ROOT / "benches" / "supply.sp").read_text()) == typical.code

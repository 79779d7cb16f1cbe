# ------------------------------------------------------------------------------
# test_trim.py  trim procedure on known tables
# ------------------------------------------------------------------------------

import math
import pathlib

import pytest

from rxamp import trim

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture(params=["trim_steps3.csv", "trim_steps3_reversed.csv"])
def steps3(request):
    return trim.load_table(CASES / request.param)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_just_under_target_gets_next_code_down(steps3):
    choice = trim.choose(1.03e9, steps3)
    assert choice.code == 7 and choice.qualified
    assert choice.predicted_hz == pytest.approx(1.03e9 * 1.03)


def test_fast_part_gets_a_higher_code(steps3):
    choice = trim.choose(1.10e9, steps3)
    assert choice.code == 9 and choice.qualified


def test_part_on_target_keeps_code_8(steps3):
    assert trim.choose(1.05e9, steps3).code == 8


def test_very_fast_part_is_bounded_by_the_top_code(steps3):
    assert trim.choose(3e9, steps3).code == 15


def test_highest_of_several_qualifying_codes(steps3):
    # codes 0 to 5 meet the target, codes 5 to 15 the peaking bound
    choice = trim.choose(0.97e9, steps3)
    assert choice.code == 5 and choice.qualified


# ------------------------------------------------------------------------------
# Parts that no code fixes
# ------------------------------------------------------------------------------

def test_slow_part_gets_the_most_bandwidth_within_the_bound(steps3):
    # 0.93 GHz at code 8: code 5 predicts 1.01 GHz, short of 1.05 GHz
    choice = trim.choose(0.93e9, steps3)
    assert choice.code == 5
    assert not choice.qualified
    assert "no code qualifies" in choice.message
    assert choice.predicted_hz == pytest.approx(0.93e9 * 1.09)


def test_no_code_within_peaking_bound_gets_least_peaking():
    table = trim.load_table(CASES / "trim_all_peaked.csv")
    choice = trim.choose(1.2e9, table)
    assert choice.code == 15 and not choice.qualified


def test_command_exit_codes(capsys):
    assert trim.main(["1.03e9", "--table", str(CASES / "trim_steps3.csv")]) == 0
    assert "code 7" in capsys.readouterr().out
    assert trim.main(["0.93e9", "--table", str(CASES / "trim_steps3.csv")]) == 1
    assert trim.main(["1.0e9", "--table", str(CASES / "trim_garbled.csv")]) == 2


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["trim_missing_code.csv", "trim_garbled.csv", "trim_bad_header.csv", "absent.csv"])
def test_bad_table_fails(name):
    with pytest.raises(trim.TrimError):
        trim.load_table(CASES / name)


@pytest.mark.parametrize("value", [0.0, -1e9, math.nan, math.inf, "1e9"])
def test_bad_measurement_fails(steps3, value):
    with pytest.raises(trim.TrimError):
        trim.choose(value, steps3)

# ------------------------------------------------------------------------------
# test_trim.py  trim procedure on known tables
# ------------------------------------------------------------------------------

import math
import pathlib
import tomllib

import pytest

from rxamp import trim

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture(autouse=True)
def one_gigahertz_target(monkeypatch):
    """The case tables are built around a 1 GHz target."""
    monkeypatch.setattr(trim, "TARGET_HZ", 1.0e9)


def reversed_copy(name, folder):
    """The case table with its data rows in reverse order."""
    lines = (CASES / name).read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    header, *rows = [line for line in lines if line and not line.startswith("#")]
    path = folder / f"reversed_{name}"
    path.write_text("\n".join(comments + [header] + rows[::-1]) + "\n")
    return path


@pytest.fixture(params=["trim_steps3.csv", "trim_steps3_reversed.csv"])
def steps3(request):
    return trim.load_table(CASES / request.param)


@pytest.fixture(params=["forward", "reversed"])
def power_bounded(request, tmp_path):
    name = "trim_power.csv"
    path = CASES / name if request.param == "forward" else reversed_copy(name, tmp_path)
    return trim.load_table(path)


@pytest.fixture(params=["forward", "reversed"])
def top_peaked(request, tmp_path):
    name = "trim_top_peaked.csv"
    path = CASES / name if request.param == "forward" else reversed_copy(name, tmp_path)
    return trim.load_table(path)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_default_target_is_the_module_target(steps3, monkeypatch):
    # 0.99 GHz at code 8: code 8 meets 0.97 GHz, code 9 is needed for 1 GHz
    assert trim.choose(0.99e9, steps3).code == 9
    monkeypatch.setattr(trim, "TARGET_HZ", 0.97e9)
    assert trim.choose(0.99e9, steps3).code == 8
    assert trim.choose(0.99e9, steps3, target_hz=1.0e9).code == 9


def test_command_reads_the_module_target(monkeypatch, capsys):
    table = str(CASES / "trim_steps3.csv")
    monkeypatch.setattr(trim, "TARGET_HZ", 0.97e9)
    assert trim.main(["0.99e9", "--table", table]) == 0
    assert capsys.readouterr().out.startswith("code 8 ")
    assert trim.main(["0.99e9", "--table", table, "--target", "1.0e9"]) == 0
    assert capsys.readouterr().out.startswith("code 9 ")


def test_just_under_target_gets_next_code_up(steps3):
    choice = trim.choose(0.99e9, steps3)
    assert choice.code == 9 and choice.qualified
    assert choice.predicted_hz == pytest.approx(0.99e9 * 1.03)
    assert choice.supply_ma == pytest.approx(1.26)


def test_part_on_target_keeps_code_8(steps3):
    choice = trim.choose(1.0e9, steps3)
    assert choice.code == 8 and choice.qualified


def test_fast_part_gets_a_lower_code(steps3):
    # code 5 predicts 1.019 GHz, code 4 0.986 GHz
    choice = trim.choose(1.12e9, steps3)
    assert choice.code == 5 and choice.qualified
    assert choice.predicted_hz == pytest.approx(1.12e9 * 0.91)


def test_lowest_code_is_bounded_by_cold_peaking(steps3):
    # every code meets 1 GHz, codes 0 to 2 peak above 1 dB
    choice = trim.choose(2.0e9, steps3)
    assert choice.code == 3 and choice.qualified
    assert choice.predicted_peaking_db == pytest.approx(0.95)


def test_peaked_top_codes_are_skipped(top_peaked):
    # codes 12 to 15 meet the target, 13 to 15 peak above 1 dB
    choice = trim.choose(0.91e9, top_peaked)
    assert choice.code == 12 and choice.qualified


# ------------------------------------------------------------------------------
# Parts that no code fixes
# ------------------------------------------------------------------------------

def test_slow_part_gets_the_most_bandwidth(steps3):
    # 0.80 GHz at code 8: code 15 predicts 0.968 GHz, short of 1 GHz
    choice = trim.choose(0.80e9, steps3)
    assert choice.code == 15 and not choice.qualified
    assert "no code qualifies" in choice.message
    assert choice.predicted_hz == pytest.approx(0.80e9 * 1.21)


def test_slow_part_stays_within_the_peaking_bound(top_peaked):
    choice = trim.choose(0.80e9, top_peaked)
    assert choice.code == 12 and not choice.qualified
    assert choice.predicted_hz == pytest.approx(0.80e9 * 1.12)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_no_code_within_peaking_bound_gets_least_peaking(order, tmp_path):
    name = "trim_all_peaked.csv"
    table = trim.load_table(CASES / name if order == "forward" else reversed_copy(name, tmp_path))
    choice = trim.choose(1.2e9, table)
    assert choice.code == 11 and not choice.qualified
    assert choice.predicted_peaking_db == pytest.approx(1.05)


# ------------------------------------------------------------------------------
# Power bound
# ------------------------------------------------------------------------------

def test_code_over_the_power_bound_is_never_chosen(power_bounded):
    # 0.99 GHz at code 8 needs code 9, which draws 1.64 mA, 1.97 mW at 1.2 V
    choice = trim.choose(0.99e9, power_bounded)
    assert choice.code == 8 and not choice.qualified
    assert "power" in choice.message


def test_slow_part_gets_the_most_bandwidth_within_power(power_bounded):
    # 0.92 GHz at code 8 is over the row, short of the target
    choice = trim.choose(0.92e9, power_bounded)
    assert choice.code == 8 and not choice.qualified
    assert choice.supply_ma * trim.SUPPLY_VOLTS <= trim.POWER_BOUND_W * 1e3


def test_fast_part_within_power_still_gets_the_lowest_code(power_bounded):
    choice = trim.choose(1.10e9, power_bounded)
    assert choice.code == 5 and choice.qualified


def test_every_code_over_the_power_bound_gets_the_least_power(tmp_path):
    lines = (CASES / "trim_power.csv").read_text().splitlines()
    rows = [line for line in lines if line[:1].isdigit()]
    hungry = [f"{code},{ratio},{peaking},{float(supply) + 1:.3f}"
              for code, ratio, peaking, supply in (row.split(",") for row in rows)]
    path = tmp_path / "hungry.csv"
    path.write_text("\n".join([line for line in lines if not line[:1].isdigit()] + hungry[::-1]) + "\n")
    choice = trim.choose(1.2e9, trim.load_table(path))
    assert choice.code == 0 and not choice.qualified


# Code 8 draws 1.58 mA in the table; 10 % less puts codes 9 and 10 within 1.9 mW.

def test_part_drawing_less_may_take_a_higher_code(power_bounded):
    choice = trim.choose(0.99e9, power_bounded, supply_ma=0.9 * 1.58)
    assert choice.code == 9 and choice.qualified
    assert choice.part_supply_ma == pytest.approx(0.9 * 1.64)


def test_slow_part_drawing_less_gets_the_most_within_its_own_power(power_bounded):
    # code 10 predicts 0.912 GHz, over the row
    choice = trim.choose(0.86e9, power_bounded, supply_ma=0.9 * 1.58)
    assert choice.code == 10 and not choice.qualified
    assert choice.part_supply_ma * trim.SUPPLY_VOLTS <= trim.POWER_BOUND_W * 1e3


@pytest.mark.parametrize("ratio", [1.1, 1.5])
def test_part_drawing_more_keeps_the_typical_codes(power_bounded, ratio):
    slow = trim.choose(0.92e9, power_bounded, supply_ma=ratio * 1.58)
    assert slow.code == 8 and not slow.qualified
    assert slow.part_supply_ma == pytest.approx(ratio * 1.58)
    fast = trim.choose(1.10e9, power_bounded, supply_ma=ratio * 1.58)
    assert fast.code == 5 and fast.qualified


def test_supply_at_the_table_draw_changes_nothing(power_bounded):
    assert trim.choose(0.80e9, power_bounded, supply_ma=1.58).code == trim.choose(0.80e9, power_bounded).code


def test_command_takes_the_part_supply(capsys):
    table = str(CASES / "trim_power.csv")
    assert trim.main(["0.92e9", "--table", table, "--supply-ma", "1.422"]) == 1
    assert "code 10 " in capsys.readouterr().out
    assert trim.main(["0.92e9", "--table", table]) == 1
    assert "code 8 " in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Power bound below the bandwidth row
# ------------------------------------------------------------------------------
# The cases hold the row at 0.9 GHz against the 1 GHz target.

@pytest.mark.parametrize("measured, code, qualified", [(0.905e9, 8, False), (0.895e9, 12, True)])
def test_power_bound_gives_way_just_below_the_row(power_bounded, measured, code, qualified):
    # code 8 is the last within 1.9 mW; 0.895 GHz needs code 12 (1.002 GHz, 2.18 mW)
    choice = trim.choose(measured, power_bounded)
    assert (choice.code, choice.qualified) == (code, qualified)
    assert ("gives way" in choice.message) == (code > 8)


def test_part_below_the_row_gets_the_target_over_the_power_bound(power_bounded):
    # 0.85 GHz at code 8: code 14 predicts 1.003 GHz and draws 1.94 mA, 2.33 mW
    choice = trim.choose(0.85e9, power_bounded)
    assert choice.code == 14 and choice.qualified
    assert choice.part_supply_ma == pytest.approx(1.94)


def test_part_drawing_less_below_the_row_is_freed_from_its_own_power(power_bounded):
    # within its own 1.9 mW, code 10 predicts 0.890 GHz; code 15 1.016 GHz
    choice = trim.choose(0.84e9, power_bounded, supply_ma=0.9 * 1.58)
    assert choice.code == 15 and choice.qualified


def test_part_below_the_row_keeps_the_peaking_bound(top_peaked):
    # codes 13 to 15 peak above 1 dB, so code 12 is the most that remains
    choice = trim.choose(0.80e9, top_peaked)
    assert choice.code == 12 and not choice.qualified


def test_row_is_the_locked_bandwidth_row():
    limits = tomllib.loads((CASES.parents[1] / "signoff" / "rxamp.limits.toml").read_text())
    (row,) = [spec for spec in limits["spec"] if spec["name"] == "bandwidth"]
    assert row["unit"] == "MHz" and trim.ROW_HZ == pytest.approx(row["min"] * 1e6)


def test_row_below_the_target_is_the_module_row(power_bounded, monkeypatch):
    monkeypatch.setattr(trim, "ROW_HZ", 0.80e9)
    assert trim.choose(0.85e9, power_bounded).code == 8


# ------------------------------------------------------------------------------
# Command and typical part
# ------------------------------------------------------------------------------

def test_centre_bandwidth_from_comment():
    assert trim.centre_bandwidth(CASES / "trim_steps3.csv") == pytest.approx(990e6)


def test_typical_choice_reads_the_recorded_part():
    # 990 MHz and the table's own 1.22 mA at code 8: code 9 is the first at 1 GHz
    choice = trim.typical_choice(CASES / "trim_steps3.csv")
    assert choice == trim.choose(0.99e9, trim.load_table(CASES / "trim_steps3.csv"), supply_ma=1.22)
    assert choice.code == 9


def test_command_exit_codes(capsys):
    table = str(CASES / "trim_steps3.csv")
    assert trim.main(["0.99e9", "--table", table]) == 0
    assert "code 9 " in capsys.readouterr().out
    assert trim.main(["--table", table]) == 0
    assert "code 9 " in capsys.readouterr().out
    assert trim.main(["0.80e9", "--table", table]) == 1
    assert trim.main(["1.0e9", "--table", str(CASES / "trim_garbled.csv")]) == 2
    assert trim.main(["--table", str(CASES / "trim_all_peaked.csv")]) == 2


def test_committed_table_loads_and_names_its_generator():
    assert len(trim.load_table()) == 16
    assert "make trim-table" in trim.TABLE.read_text().splitlines()[0]
    assert trim.centre_bandwidth() > 0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["trim_missing_code.csv", "trim_garbled.csv", "trim_bad_header.csv",
                                  "trim_no_supply.csv", "trim_blank_cell.csv", "absent.csv"])
def test_bad_table_fails(name):
    with pytest.raises(trim.TrimError):
        trim.load_table(CASES / name)


def test_missing_centre_comment_fails():
    with pytest.raises(trim.TrimError):
        trim.centre_bandwidth(CASES / "trim_all_peaked.csv")


@pytest.mark.parametrize("value", [0.0, -1e9, math.nan, math.inf, "1e9", None, True])
def test_bad_measurement_fails(steps3, value):
    with pytest.raises(trim.TrimError):
        trim.choose(value, steps3)


@pytest.mark.parametrize("value", [0.0, -1.5, math.nan, math.inf, "1.5", True])
def test_bad_supply_measurement_fails(power_bounded, value):
    with pytest.raises(trim.TrimError):
        trim.choose(1.0e9, power_bounded, supply_ma=value)

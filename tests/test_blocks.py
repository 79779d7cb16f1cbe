# ------------------------------------------------------------------------------
# test_blocks.py  measurement code of the gain core block testbench
# ------------------------------------------------------------------------------

import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("gain_core_block", ROOT / "benches" / "blocks" / "gain_core.py")
block = importlib.util.module_from_spec(spec)
spec.loader.exec_module(block)

NETLIST = """.subckt gain_core vdd vss
xtail1_1  tail1 vtail vss vss sg13_lv_nmos w=50u l=0.26u ng=10
xpair1p_1 x1n inp tail1 vss sg13_lv_nmos w=14.4u l=0.13u ng=6
xrtail    rtail vtail vss vss sg13_lv_nmos w=10.6u l=0.26u ng=2
xbleed1p_1 x1p vbp vdd vdd sg13_lv_pmos w=11.45u l=0.5u ng=4
xr1p_1    x1p vrg1p a1p vss sg13_lv_nmos w=6.2u l=0.4u ng=1
xmd1p_1   vrg1p vrg1p m1pa vss sg13_lv_nmos w=5u l=0.4u ng=1
xmd1p_2   m1pa vrg1p x1p vss sg13_lv_nmos w=5u l=0.4u ng=1
xcc2p     g2p x1p cap_cmim w=25.8u l=25.8u
.ends gain_core
"""

# ------------------------------------------------------------------------------
# Result lines
# ------------------------------------------------------------------------------


def test_results_are_read_as_numbers():
    values = block.results((CASES / "block_ac.log").read_text())
    assert values["bw_mhz"] == pytest.approx(961.3e6)
    assert values["off2_mv"] == pytest.approx(-0.034)
    assert values["gsrc100_db"] == pytest.approx(22.88)


def test_a_garbled_result_fails():
    text = (CASES / "block_ac.log").read_text().replace("RESULT peak_db 0.40", "RESULT peak_db $&peak")
    with pytest.raises(block.BlockError):
        block.results(text)


def test_a_missing_result_fails():
    values = block.results((CASES / "block_ac.log").read_text())
    with pytest.raises(block.BlockError, match="s1_db"):
        block.require(values, ("bw_mhz", "s1_db"), "case")

# ------------------------------------------------------------------------------
# Gyrator read-out
# ------------------------------------------------------------------------------


def test_resistance_and_gmp_per_side():
    values = block.gyrator((CASES / "block_ac.log").read_text())
    assert values["r1p_kohm"] == pytest.approx(5.0)
    assert values["r1n_kohm"] == pytest.approx(4.0)
    assert values["r2p_kohm"] == pytest.approx(20.0)
    assert values["r2n_kohm"] == pytest.approx(8.0)
    assert values["r1_kohm"] == values["r1p_kohm"]
    assert values["gmp1_ms"] == pytest.approx(0.7)
    assert values["gmp2_ms"] == pytest.approx(0.44)


def test_a_missing_side_fails():
    text = (CASES / "block_ac.log").read_text().replace("DEVICE xr2n_1", "DEVICE xq2n_1")
    with pytest.raises(block.BlockError, match="xr2n"):
        block.gyrator(text)


def test_a_garbled_conductance_fails():
    text = (CASES / "block_ac.log").read_text().replace("1.25e-4", "nan?")
    with pytest.raises(block.BlockError):
        block.gyrator(text)


def test_a_zero_conductance_fails():
    text = (CASES / "block_ac.log").read_text().replace("0 0 0 0 0 0 1.25e-4", "0 0 0 0 0 0 0")
    with pytest.raises(block.BlockError, match="not positive"):
        block.gyrator(text)

# ------------------------------------------------------------------------------
# Coupling capacitor values
# ------------------------------------------------------------------------------


def test_mim_value_from_the_netlist():
    assert block.mim_farads(NETLIST, "xcc2p") == pytest.approx(25.8 ** 2 * 1.5e-15 + 4 * 25.8 * 40e-18)
    assert block.mim_farads(NETLIST, "xcc2p", "wcs") > 1.09 * block.mim_farads(NETLIST, "xcc2p")


def test_a_missing_or_unreadable_mim_fails():
    with pytest.raises(block.BlockError):
        block.mim_farads(NETLIST, "xcc2n")
    with pytest.raises(block.BlockError):
        block.mim_farads(NETLIST.replace("w=25.8u l=25.8u", "w=big l=25.8u"), "xcc2p")

# ------------------------------------------------------------------------------
# Trim emulation
# ------------------------------------------------------------------------------


def table(code):
    return 700.0 + 20.0 * code


def test_lowest_code_that_reaches_the_target():
    asked = []

    def bandwidth(code):
        asked.append(code)
        return table(code)

    assert block.lowest_code(bandwidth, 850.0) == (8, True)
    assert block.lowest_code(table, 860.0) == (8, True)
    assert block.lowest_code(table, 861.0) == (9, True)
    assert block.lowest_code(table, 500.0) == (0, True)
    assert len(asked) <= 5


def test_a_part_that_misses_at_code_15_does_not_qualify():
    assert block.lowest_code(table, 1001.0) == (15, False)


def test_code_out_of_range_fails():
    with pytest.raises(block.BlockError):
        block.scale(16)
    assert block.scale(15) == pytest.approx(1.7)
    assert block.scale(0) == pytest.approx(0.7)

# ------------------------------------------------------------------------------
# Worst cases and spreads
# ------------------------------------------------------------------------------


def test_drift_in_both_temperature_orders():
    rising = {-20: 900.0, 27: 950.0, 85: 1000.0}
    falling = {-20: 1000.0, 27: 950.0, 85: 900.0}
    assert block.drift_percent(rising) == pytest.approx(100 / 950 * 100)
    assert block.drift_percent(falling) == pytest.approx(100 / 950 * 100)
    with pytest.raises(block.BlockError):
        block.drift_percent({-20: 900.0, 85: 1000.0})


def test_worst_in_both_orders_and_by_magnitude():
    rows = [{"off": 3.0, "peak": 0.2}, {"off": -7.5, "peak": 0.9}]
    assert block.worst(rows, "off", absolute=True) == 7.5
    assert block.worst(rows[::-1], "off", absolute=True) == 7.5
    assert block.worst(rows, "peak") == 0.9
    assert block.worst(rows[::-1], "peak") == 0.9
    assert block.worst(rows, "off") == 3.0
    with pytest.raises(block.BlockError):
        block.worst([], "peak")


def test_ln_spread_known_answer():
    values = [math.exp(0.1), math.exp(-0.1)]
    assert block.ln_sigma(values) == pytest.approx(100 * math.sqrt(0.02))
    assert block.ln_sigma(values[::-1]) == pytest.approx(100 * math.sqrt(0.02))
    with pytest.raises(block.BlockError):
        block.ln_sigma([5.0])
    with pytest.raises(block.BlockError):
        block.ln_sigma([5.0, 0.0])

# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------


def test_judged_devices_leave_out_mr_and_the_lower_md():
    assert block.judged(NETLIST) == ["xtail1_1", "xpair1p_1", "xrtail", "xbleed1p_1", "xmd1p_1"]


def test_margins_least_first_in_both_orders():
    text = (CASES / "block_op.log").read_text()
    expected = ["xtail1_1", "xpair1p_1", "xrtail", "xbleed1p_1"]
    rows = block.margins(text, expected)
    assert [row[1] for row in rows] == ["xrtail", "xtail1_1", "xpair1p_1", "xbleed1p_1"]
    assert rows[0][0] == pytest.approx(0.011)
    assert rows[-1][0] == pytest.approx(0.359)
    reversed_text = "\n".join(text.splitlines()[::-1])
    assert block.margins(reversed_text, expected)[0][1] == "xrtail"


def test_margins_fail_on_a_missing_or_garbled_device():
    text = (CASES / "block_op.log").read_text()
    with pytest.raises(block.BlockError, match="xtail2_1"):
        block.margins(text, ["xtail1_1", "xtail2_1"])
    with pytest.raises(block.BlockError):
        block.margins(text.replace("0.134 0.118", "0.134 x"), ["xtail1_1"])
    with pytest.raises(block.BlockError):
        block.margins("", ["xtail1_1"])

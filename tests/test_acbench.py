# ------------------------------------------------------------------------------
# test_acbench.py  Mr units and stage read-out of the small-signal runs
# ------------------------------------------------------------------------------

import math

import pytest

from rxamp import acbench

NETLIST = """.subckt gain_core vdd vss
xr1p_1 x1p vrg1p a1p vss sg13_lv_nmos w=6.2u l=0.4u
xr1p_2 x1p vrg1p a1p vss sg13_lv_nmos w=6.2u l=0.4u
xr1n_1 x1n vrg1n a1n vss sg13_lv_nmos w=6.2u l=0.4u
xr2p_1 outp vrg2p a2p vss sg13_lv_nmos w=3.6u l=0.4u
xr2n_1 outn vrg2n a2n vss sg13_lv_nmos w=3.6u l=0.4u
.ends
"""


def printed(values):
    return "\n".join(f"@n.xdut.xcore.{name}.nsg13_lv_nmos[gds] = {value:e}" for name, value in values.items())


def write_levels(path, volts):
    path.write_text(" ".join(f"0.0 {value}" for value in volts) + "\n")


def test_units_are_found_per_stage_and_side():
    units = acbench.resistor_units(NETLIST)
    assert units["stage 1"] == (["xr1p_1", "xr1p_2"], ["xr1n_1"])
    assert units["stage 2"] == (["xr2p_1"], ["xr2n_1"])


def test_a_stage_without_mr_fails():
    with pytest.raises(acbench.BenchError):
        acbench.resistor_units(NETLIST.replace("xr2n_1 outn vrg2n a2n", "xr2n_1 outn vrg2n a2x"))


def test_renamed_devices_are_found_by_their_nets():
    extracted = NETLIST.replace("xr1p_1 x1p", "X0 a1p").replace("a1p vss sg13_lv_nmos w=6.2u l=0.4u\nxr1p_2", "x1p vss sg13_lv_nmos w=6.2u l=0.4u\nX1")
    units = acbench.resistor_units(extracted)
    assert units["stage 1"] == (["x0", "x1"], ["xr1n_1"])


def test_resistance_of_parallel_units_and_levels(tmp_path):
    units = acbench.resistor_units(NETLIST)
    write_levels(tmp_path / "levels.txt", [0.62, 0.60, 0.61, 0.59])
    values = {"xr1p_1": 1e-4, "xr1p_2": 1e-4, "xr1n_1": 2.5e-4, "xr2p_1": 1e-4, "xr2n_1": 1e-4}
    levels = acbench.read_levels(tmp_path / "levels.txt", printed(values), units)
    assert levels["stage 1"] == pytest.approx((0.61, 5e3, 4e3))
    assert levels["stage 2"] == pytest.approx((0.60, 1e4, 1e4))
    response = acbench.Response(20.0, 1e9, 0.5, levels)
    assert response.resistance_spread() == pytest.approx(math.log(5 / 4))


def test_spread_is_the_same_in_both_orders(tmp_path):
    units = acbench.resistor_units(NETLIST)
    write_levels(tmp_path / "levels.txt", [0.6] * 4)
    spreads = []
    for first, second in ((2e-4, 2.5e-4), (2.5e-4, 2e-4)):
        values = {"xr1p_1": first / 2, "xr1p_2": first / 2, "xr1n_1": second, "xr2p_1": 1e-4, "xr2n_1": 1e-4}
        levels = acbench.read_levels(tmp_path / "levels.txt", printed(values), units)
        spreads.append(acbench.Response(20.0, 1e9, 0.5, levels).resistance_spread())
    assert spreads[0] == pytest.approx(spreads[1]) == pytest.approx(math.log(1.25))


def test_missing_conductance_fails(tmp_path):
    units = acbench.resistor_units(NETLIST)
    write_levels(tmp_path / "levels.txt", [0.6] * 4)
    values = {"xr1p_1": 1e-4, "xr1n_1": 1e-4, "xr2p_1": 1e-4, "xr2n_1": 1e-4}
    with pytest.raises(acbench.BenchError):
        acbench.read_levels(tmp_path / "levels.txt", printed(values), units)


def test_garbled_levels_fail(tmp_path):
    units = acbench.resistor_units(NETLIST)
    (tmp_path / "levels.txt").write_text("0.0 0.6 0.0 x.6 0.0 0.6 0.0 0.6\n")
    values = {"xr1p_1": 1e-4, "xr1p_2": 1e-4, "xr1n_1": 1e-4, "xr2p_1": 1e-4, "xr2n_1": 1e-4}
    with pytest.raises(Exception):
        acbench.read_levels(tmp_path / "levels.txt", printed(values), units)

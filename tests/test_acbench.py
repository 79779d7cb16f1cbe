# ------------------------------------------------------------------------------
# test_acbench.py  Mr units and stage read-out of the small-signal runs
# ------------------------------------------------------------------------------

import math

import pytest

from rxamp import acbench, trim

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
    response = acbench.Response(20.0, 1e9, 0.5, levels, 1.5)
    assert response.resistance_spread() == pytest.approx(math.log(5 / 4))


def test_spread_is_the_same_in_both_orders(tmp_path):
    units = acbench.resistor_units(NETLIST)
    write_levels(tmp_path / "levels.txt", [0.6] * 4)
    spreads = []
    for first, second in ((2e-4, 2.5e-4), (2.5e-4, 2e-4)):
        values = {"xr1p_1": first / 2, "xr1p_2": first / 2, "xr1n_1": second, "xr2p_1": 1e-4, "xr2n_1": 1e-4}
        levels = acbench.read_levels(tmp_path / "levels.txt", printed(values), units)
        spreads.append(acbench.Response(20.0, 1e9, 0.5, levels, 1.5).resistance_spread())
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


# ------------------------------------------------------------------------------
# Inputs from signoff and the production trim
# ------------------------------------------------------------------------------

def _signoff_environment(monkeypatch, tmp_path, vdd="1.08"):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)


def test_signoff_inputs_read_the_four_variables(monkeypatch, tmp_path):
    _signoff_environment(monkeypatch, tmp_path)
    header, netlist, folder, supply = acbench.signoff_inputs("trimmed")
    assert (header, netlist, folder, supply) == ("* header\n", "* cells\n", tmp_path, 1.08)


def test_signoff_inputs_fail_on_a_missing_variable(monkeypatch, tmp_path):
    _signoff_environment(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(acbench.BenchError, match="SIGNOFF_NETLIST.*bench model"):
        acbench.signoff_inputs("model")


def test_signoff_inputs_fail_on_a_garbled_supply(monkeypatch, tmp_path):
    _signoff_environment(monkeypatch, tmp_path, vdd="1v08")
    with pytest.raises(acbench.BenchError, match="SIGNOFF_VDD"):
        acbench.signoff_inputs("trimmed")


def test_production_trim_runs_the_centre_code_at_27_c_and_1v2(monkeypatch, tmp_path):
    calls = []

    def fake_run(folder, header, netlist, code, temperature, supply):
        calls.append((code, temperature, supply))
        return acbench.Response(20.0, 700e6, 0.0, {}, 1.4)

    monkeypatch.setattr(acbench, "run", fake_run)
    centre, choice = acbench.production_trim(tmp_path, "", "")
    assert calls == [(8, 27, 1.2)]
    assert centre.bandwidth_hz == 700e6
    assert choice == trim.choose(700e6, trim.load_table(), supply_ma=1.4)


def trimmed_part(monkeypatch, tmp_path, bandwidth_hz, supply_ma):
    """The production trim of a part whose centre run gives these figures."""
    monkeypatch.setattr(acbench, "run", lambda *args: acbench.Response(20.0, bandwidth_hz, 0.0, {}, supply_ma))
    return acbench.production_trim(tmp_path, "", "")[1]


def test_production_trim_gives_the_slow_part_the_higher_code(monkeypatch, tmp_path):
    typical = trim.load_table()[trim.CENTRE_CODE].supply_ma
    slow = trimmed_part(monkeypatch, tmp_path, 600e6, typical)
    fast = trimmed_part(monkeypatch, tmp_path, 1.2e9, typical)
    assert slow == trim.choose(600e6, trim.load_table(), supply_ma=typical)
    assert fast == trim.choose(1.2e9, trim.load_table(), supply_ma=typical)
    assert slow.code > fast.code


def test_production_trim_passes_the_part_supply(monkeypatch, tmp_path):
    # a part drawing 20 % less than the table may take a higher code; at
    # 980 MHz both stay over the bandwidth row within the power bound
    typical = trim.load_table()[trim.CENTRE_CODE].supply_ma
    lean = trimmed_part(monkeypatch, tmp_path, 980e6, 0.8 * typical)
    full = trimmed_part(monkeypatch, tmp_path, 980e6, typical)
    assert lean.code > full.code
    assert lean.part_supply_ma == pytest.approx(0.8 * lean.supply_ma)


def test_supply_current_is_read_positive():
    assert acbench.read_supply("op done\ni(vsupply) = -1.51230e-03\n") == pytest.approx(1.5123)


@pytest.mark.parametrize("printed", ["op done\n", "i(vsupply) = -1.5e-03\ni(vsupply) = -1.6e-03\n",
                                     "i(vsupply) = nonsense\n", "i(vsupply) = 1.5e-03\n"])
def test_missing_garbled_or_reversed_supply_current_fails(printed):
    with pytest.raises(acbench.BenchError):
        acbench.read_supply(printed)

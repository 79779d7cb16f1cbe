# ------------------------------------------------------------------------------
# test_model_fit.py  model parameters from block responses
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rxamp import acbench, bench_model, measure, model_fit

FREQUENCY = np.geomspace(100e3, 20e9, 300)
STAGE = dict(gm=5e-3, gmp=6.5e-4, go=4.8e-4, cl=210e-15, cg=35e-15, cax=6e-15)
RESISTANCE = 5.6e3


def stage(**changes):
    values = dict(STAGE, **changes)
    return model_fit.stage_transfer(FREQUENCY, resistance=RESISTANCE, **values)


# ------------------------------------------------------------------------------
# Gain stage
# ------------------------------------------------------------------------------

def test_stage_is_recovered():
    fitted = model_fit.stage_fit(FREQUENCY, stage(), RESISTANCE, STAGE["gmp"], STAGE["go"])
    for name in ("gm", "cl", "cg"):
        assert fitted[name] == pytest.approx(STAGE[name], rel=0.03), name
    assert fitted["cax"] == pytest.approx(STAGE["cax"], abs=1.5e-15)
    assert fitted["residual"] < 0.01


def test_stage_gain_of_two_doubles_gm():
    fitted = model_fit.stage_fit(FREQUENCY, 2 * stage(), RESISTANCE, STAGE["gmp"], STAGE["go"])
    assert fitted["gm"] == pytest.approx(2 * STAGE["gm"], rel=0.03)
    assert fitted["cl"] == pytest.approx(2 * STAGE["cl"], rel=0.05)


def test_larger_load_gives_larger_cl():
    light = model_fit.stage_fit(FREQUENCY, stage(cl=150e-15), RESISTANCE, STAGE["gmp"], STAGE["go"])
    heavy = model_fit.stage_fit(FREQUENCY, stage(cl=300e-15), RESISTANCE, STAGE["gmp"], STAGE["go"])
    assert light["cl"] == pytest.approx(150e-15, rel=0.03)
    assert heavy["cl"] == pytest.approx(300e-15, rel=0.03)


def test_inverted_stage_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.stage_fit(FREQUENCY, -stage(), RESISTANCE, STAGE["gmp"], STAGE["go"])


def test_stage_with_non_finite_or_short_response_fails():
    broken = stage()
    broken[40] = np.nan
    with pytest.raises(model_fit.FitError):
        model_fit.stage_fit(FREQUENCY, broken, RESISTANCE, STAGE["gmp"], STAGE["go"])
    with pytest.raises(model_fit.FitError):
        model_fit.stage_fit(FREQUENCY[:5], stage()[:5], RESISTANCE, STAGE["gmp"], STAGE["go"])
    with pytest.raises(model_fit.FitError):
        model_fit.stage_fit(FREQUENCY, stage(), -RESISTANCE, STAGE["gmp"], STAGE["go"])


# ------------------------------------------------------------------------------
# Coupling networks and follower
# ------------------------------------------------------------------------------

def highpass(gain, tau):
    s = 2j * math.pi * FREQUENCY
    return gain * s * tau / (1 + s * tau)


def test_highpass_is_recovered():
    gain, tau = model_fit.highpass_fit(FREQUENCY, highpass(0.9, 40e-9))
    assert gain == pytest.approx(0.9, rel=0.01)
    assert tau == pytest.approx(40e-9, rel=0.02)


def test_highpass_without_corner_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.highpass_fit(FREQUENCY, np.full(FREQUENCY.shape, 0.9 + 0j))


def test_follower_is_recovered():
    conductance, capacitance, load = 4e-3, 40e-15, 100e-15
    s = 2j * math.pi * FREQUENCY
    response = 0.85 * conductance / (conductance + s * (capacitance + load))
    gain, fitted = model_fit.follower_fit(FREQUENCY, response, conductance, load)
    assert gain == pytest.approx(0.85, rel=0.01)
    assert fitted == pytest.approx(capacitance, rel=0.03)
    with pytest.raises(model_fit.FitError):
        model_fit.follower_fit(FREQUENCY, response, conductance, 400e-15)


# ------------------------------------------------------------------------------
# Laws
# ------------------------------------------------------------------------------

LAW = (5e-3, 0.8, -1.2e-3, 4e-6)


def law_points(order=1):
    points = [(temperature, code, model_fit.law(LAW, temperature, code, 10.5))
              for temperature in (-20, 27, 85) for code in (0, 8, 15)]
    return points[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_law_is_recovered_in_either_order(order):
    fitted = model_fit.law_fit(law_points(order), 10.5)
    assert fitted[0] == pytest.approx(LAW[0], rel=1e-6)
    assert fitted[1] == pytest.approx(LAW[1], rel=1e-6)
    assert fitted[2] == pytest.approx(LAW[2], rel=1e-6)
    assert fitted[3] == pytest.approx(LAW[3], rel=1e-4)


def test_law_needs_three_temperatures_and_positive_values():
    with pytest.raises(model_fit.FitError):
        model_fit.law_fit([point for point in law_points() if point[0] != 85], 10.5)
    with pytest.raises(model_fit.FitError):
        model_fit.law_fit(law_points()[:-1] + [(85, 15, -1.0)], 10.5)


@pytest.mark.parametrize("order", [1, -1])
def test_trim_offset(order):
    codes = [0, 8, 15][::order]
    currents = [2e-6 * (10.5 + code) for code in codes]
    assert model_fit.trim_offset(codes, currents) == pytest.approx(10.5)
    with pytest.raises(model_fit.FitError):
        model_fit.trim_offset(codes, currents[::-1])


def test_resistor_constant():
    points = [(temperature, model_fit.thermal_voltage(temperature) / (1.6 * current), current)
              for temperature, current in ((-20, 2e-6), (27, 3e-6), (85, 4e-6))]
    assert model_fit.resistor_constant(points) == pytest.approx(1.6)
    with pytest.raises(model_fit.FitError):
        model_fit.resistor_constant([(27, 0.0, 1e-6)])


def test_thermal_voltage():
    assert model_fit.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def test_core_devices_by_nets():
    roles = bench_model.core_devices(acbench.cell_netlist())
    assert sorted(name for name, _ in roles[("resistor", 1, "p")]) == ["xr1p_1", "xr1p_2", "xr1p_3"]
    assert sorted(name for name, _ in roles[("diode", 2, "n")]) == ["xmd2n_1", "xmd2n_3"]
    assert len(roles[("pair", 1, "p")]) == 4 and len(roles[("tail", 2)]) == 4
    assert [name for name, _ in roles[("inductor", 2, "p")]] == ["xai2p_1", "xai2p_2"]


def test_core_without_md_fails():
    text = "\n".join(line for line in acbench.cell_netlist().splitlines() if not line.startswith("xmd1p"))
    with pytest.raises(bench_model.ModelBenchError):
        bench_model.core_devices(text)
    with pytest.raises(bench_model.ModelBenchError):
        bench_model.core_devices(".subckt other a b\n.ends\n")


def test_garbled_probe_file_fails(tmp_path):
    (tmp_path / "probes.txt").write_text("1e6 0.1 0.2\n2e6 0.1\n")
    with pytest.raises(measure.MeasureError):
        bench_model.read_probes(tmp_path / "probes.txt")
    with pytest.raises(measure.MeasureError):
        bench_model.read_probes(tmp_path / "missing.txt")

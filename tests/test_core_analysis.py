# ------------------------------------------------------------------------------
# test_core_analysis.py  admittance fit and temperature laws
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rxamp import core_analysis

FREQUENCY = np.logspace(7, 10, 31)


def load_admittance(g_o, c_l, g_mp, tau):
    omega = 2 * math.pi * FREQUENCY
    return g_o + 1j * omega * c_l + g_mp / (1 + 1j * omega * tau)


# ------------------------------------------------------------------------------
# Admittance fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("g_o, c_l, g_mp, tau", [
    (0.5e-3, 200e-15, 0.75e-3, 6.4e3 * 42e-15),
    (0.35e-3, 145e-15, 0.50e-3, 8.6e3 * 14e-15),
])
def test_fit_recovers_a_known_load(g_o, c_l, g_mp, tau):
    fitted = core_analysis.fit_admittance(FREQUENCY, load_admittance(g_o, c_l, g_mp, tau))
    assert fitted == pytest.approx((g_o, c_l, g_mp, tau), rel=0.01)


def test_fit_tells_a_doubled_load_capacitance():
    single = core_analysis.fit_admittance(FREQUENCY, load_admittance(0.5e-3, 200e-15, 0.75e-3, 270e-12))
    double = core_analysis.fit_admittance(FREQUENCY, load_admittance(0.5e-3, 400e-15, 0.75e-3, 270e-12))
    assert double[1] / single[1] == pytest.approx(2, rel=0.01)


def test_peaking_factor_of_known_stage():
    stage = core_analysis.StageFigures(g_mp=0.75e-3, g_o=0.5e-3, resistance=6e3, c_g=40e-15, c_l=200e-15,
                                       ai_current=80e-6, bleed_current=270e-6, tail_current=700e-6,
                                       ir_current=1e-6)
    assert stage.m == pytest.approx(6e3 * 40e-15 * 0.75e-3 / 200e-15)
    assert stage.g_l == pytest.approx(1.25e-3)


def test_fit_refuses_a_capacitive_load_with_negative_conductance():
    omega = 2 * math.pi * FREQUENCY
    with pytest.raises(core_analysis.AnalysisError):
        core_analysis.fit_admittance(FREQUENCY, -1e-3 + 1j * omega * 100e-15)


def test_fit_refuses_garbled_input():
    admittance = load_admittance(0.5e-3, 200e-15, 0.75e-3, 270e-12)
    admittance[5] = complex("nan")
    with pytest.raises(core_analysis.AnalysisError):
        core_analysis.fit_admittance(FREQUENCY, admittance)
    with pytest.raises(core_analysis.AnalysisError):
        core_analysis.fit_admittance(FREQUENCY[:4], admittance[:4])


# ------------------------------------------------------------------------------
# Laws
# ------------------------------------------------------------------------------

def test_laws_null_both_sensitivities():
    temperature = (0.5e-3, 1.4e-3)
    core = (0.53, 0.31)
    ir = (-0.14, -0.89)
    core_law, ir_law = core_analysis.laws(temperature, core, ir)
    for index in (0, 1):
        assert temperature[index] + core[index] * core_law + ir[index] * ir_law == pytest.approx(0, abs=1e-12)


def test_laws_follow_the_sign_of_the_temperature_slope():
    rising = core_analysis.laws((1e-3, 0.0), (0.5, 0.0), (0.0, -1.0))
    falling = core_analysis.laws((-1e-3, 0.0), (0.5, 0.0), (0.0, -1.0))
    assert rising[0] == pytest.approx(-2e-3) and falling[0] == pytest.approx(2e-3)
    assert rising[1] == pytest.approx(0, abs=1e-15)


def test_laws_refuse_levers_that_move_alike():
    with pytest.raises(core_analysis.AnalysisError):
        core_analysis.laws((1e-3, 1e-3), (0.5, 0.5), (0.25, 0.25))


def test_log_slope_of_a_known_exponential():
    assert core_analysis.log_slope(-20, 85, 100.0, 100.0 * math.exp(105 * 2e-3)) == pytest.approx(2e-3)
    with pytest.raises(core_analysis.AnalysisError):
        core_analysis.log_slope(-20, 85, 0.0, 1.0)

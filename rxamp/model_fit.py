# ------------------------------------------------------------------------------
# model_fit.py  model parameters from block responses
# ------------------------------------------------------------------------------
"""Fit of the Verilog-A model's parameters from block transfers and operating points.

Each gain stage is fitted to

    H(s) = gm (1 + s R (cg + cax)) / ((s cl + go)(1 + s R (cg + cax)) + (gmp + s cg)(1 + s R cax))

with R, gmp and go taken from the operating point. cax bridges R from the
output to the inductor gate (Mr's gate and channel capacitance and the
inductor's Cgd), which matters in stage 2, whose gate carries no added
capacitance. Every quantity then gets
the law Q(T, code) = Q * s(code)^a * exp(b1 dT + b2 dT^2), where s is the
trim scale (n0 + code) / (n0 + 8), and the gyrator resistor the law of the
design, R = U_T / (kr I_Md).
"""

import math

import numpy as np

REFERENCE_KELVIN = 300.15
REFERENCE_CODE = 8
BOLTZMANN_OVER_Q = 8.617333262e-5


class FitError(ValueError):
    pass


def thermal_voltage(temperature_c):
    return BOLTZMANN_OVER_Q * (temperature_c + 273.15)


def trim_scale(n0, code):
    return (n0 + code) / (n0 + REFERENCE_CODE)


def _checked(frequency, response, low, high, least=8):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise FitError("frequency and response must be equal 1-D arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise FitError("response holds non-finite values")
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < least:
        raise FitError(f"fewer than {least} points between {low:.3g} and {high:.3g} Hz")
    return frequency[band], response[band]


# ------------------------------------------------------------------------------
# Gain stage
# ------------------------------------------------------------------------------

def stage_transfer(frequency, gm, gmp, go, cl, cg, cax, resistance):
    """Transfer of one stage, v(x) over v(in), with cax bridging R from output to inductor gate."""
    s = 2j * math.pi * np.asarray(frequency, dtype=complex)
    total = resistance * (cg + cax)
    bridge = resistance * cax
    return gm * (1 + s * total) / ((s * cl + go) * (1 + s * total) + (gmp + s * cg) * (1 + s * bridge))


def _linear_stage(s, response, resistance, cg, cax, gmp, go):
    """gm and cl that fit the response best for given cg and cax, with the RMS relative error.

    With N = 1 + s R (cg + cax), gm N / H = cl s N + go N + (gmp + s cg)(1 + s R cax),
    which is linear in gm and cl.
    """
    numerator = 1 + s * resistance * (cg + cax)
    known = go * numerator + (gmp + s * cg) * (1 + s * resistance * cax)
    weight = np.abs(response / numerator)
    columns = np.stack([numerator / response, -s * numerator], axis=1) * weight[:, None]
    target = known * weight
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    (gm, cl), *_ = np.linalg.lstsq(matrix, vector, rcond=None)
    if gm <= 0 or cl <= 0:
        return None
    fitted = dict(gm=gm, gmp=gmp, go=go, cl=cl, cg=cg, cax=cax)
    model = stage_transfer(s.imag / (2 * math.pi), resistance=resistance, **fitted)
    return float(np.sqrt(np.mean(np.abs(model / response - 1) ** 2))), fitted


def stage_fit(frequency, response, resistance, gmp, go, low=10e6, high=3e9):
    """gm, cl, cg and cax of one stage from its transfer, with R, gmp and go from the operating point.

    gm and cl enter linearly, so cg and cax are searched on a logarithmic grid
    (cax from zero), which is then narrowed around the best point twice.
    """
    if not (resistance > 0 and gmp > 0 and go >= 0):
        raise FitError(f"resistance {resistance}, gmp {gmp} and go {go} must be positive")
    frequency, response = _checked(frequency, response, low, high)
    s = 2j * math.pi * frequency
    best = None
    gates = np.geomspace(1e-16, 1e-12, 41)
    bridges = np.concatenate([[0.0], np.geomspace(1e-17, 1e-13, 40)])
    for _ in range(3):
        for cg in gates:
            for cax in bridges:
                trial = _linear_stage(s, response, resistance, cg, cax, gmp, go)
                if trial and (best is None or trial[0] < best[0]):
                    best = trial
        if best is None:
            raise FitError("no positive stage parameters fit the transfer")
        cg, cax = best[1]["cg"], best[1]["cax"]
        gates = np.geomspace(cg / 1.3, cg * 1.3, 21)
        bridges = np.geomspace(cax / 1.3, cax * 1.3, 21) if cax > 0 else np.concatenate(
            [[0.0], np.geomspace(1e-18, 1e-16, 20)])
    error, fitted = best
    fitted["residual"] = error
    return fitted


# ------------------------------------------------------------------------------
# Coupling networks and follower
# ------------------------------------------------------------------------------

def highpass_fit(frequency, response, flat_low=100e6, flat_high=500e6):
    """Flat gain k and time constant tau of k s tau / (1 + s tau), from the lower -3 dB point."""
    frequency, response = _checked(frequency, response, frequency.min() if len(frequency) else 0, flat_high, 4)
    magnitude = np.abs(response)
    flat = magnitude[(frequency >= flat_low) & (frequency <= flat_high)]
    if flat.size < 2:
        raise FitError("no flat band to set the coupling gain")
    gain = float(np.median(flat))
    below = np.nonzero(magnitude < gain / math.sqrt(2))[0]
    if below.size == 0:
        raise FitError("the sweep does not reach the coupling network's lower -3 dB point")
    index = below[-1]
    if index + 1 >= frequency.size:
        raise FitError("the coupling response never rises to its flat gain")
    x0, x1 = np.log(frequency[index:index + 2])
    y0, y1 = magnitude[index:index + 2] / gain
    target = 1 / math.sqrt(2)
    corner = math.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0))
    return gain, 1 / (2 * math.pi * corner)


def follower_fit(frequency, response, conductance, load_farads, low=100e6, high=3e9):
    """Gain kf and output capacitance co of the follower, whose pole is gf / (co + C_load)."""
    if not conductance > 0:
        raise FitError(f"follower conductance {conductance} must be positive")
    frequency, response = _checked(frequency, response, low, high, 4)
    inverse = 1 / response
    omega = 2 * math.pi * frequency
    gain = 1 / float(np.mean(inverse.real))
    slope = float(np.sum(inverse.imag * omega) / np.sum(omega * omega))
    if not (gain > 0 and slope > 0):
        raise FitError(f"follower response has no falling pole (gain {gain:.3g}, slope {slope:.3g})")
    pole = 1 / (gain * slope)
    capacitance = conductance / pole - load_farads
    if capacitance < 0:
        raise FitError(f"follower pole {pole / 2 / math.pi / 1e9:.2f} GHz is faster than its load allows")
    return gain, capacitance


# ------------------------------------------------------------------------------
# Laws over temperature and code
# ------------------------------------------------------------------------------

def trim_offset(codes, currents):
    """n0 of a current linear in the code, I = k (n0 + code)."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.size < 2 or np.unique(codes).size < 2 or codes.shape != currents.shape:
        raise FitError("the trim offset needs currents at two codes or more")
    slope, intercept = np.polyfit(codes, currents, 1)
    if not (slope > 0 and intercept > 0):
        raise FitError(f"current does not rise with the code from a positive base ({intercept:.3g} + {slope:.3g} code)")
    return float(intercept / slope)


def law_fit(points, n0):
    """(Q, a, b1, b2) of Q s^a exp(b1 dT + b2 dT^2) over (temperature_c, code, value) points."""
    points = list(points)
    temperatures = sorted({temperature for temperature, _, _ in points})
    codes = sorted({code for _, code, _ in points})
    if len(temperatures) < 3 or len(codes) < 2:
        raise FitError("a law needs three temperatures and two codes")
    rows, values = [], []
    for temperature, code, value in points:
        if not (value > 0 and math.isfinite(value)):
            raise FitError(f"value {value} at {temperature} C, code {code} is not positive")
        delta = temperature + 273.15 - REFERENCE_KELVIN
        rows.append([1.0, math.log(trim_scale(n0, code)), delta, delta * delta])
        values.append(math.log(value))
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    return math.exp(solution[0]), float(solution[1]), float(solution[2]), float(solution[3])


def temperature_law(points):
    """(Q, 0, b1, b2) of Q exp(b1 dT + b2 dT^2) over (temperature_c, value) points at one code."""
    points = list(points)
    if len({temperature for temperature, _ in points}) < 3:
        raise FitError("a temperature law needs three temperatures")
    rows, values = [], []
    for temperature, value in points:
        if not (value > 0 and math.isfinite(value)):
            raise FitError(f"value {value} at {temperature} C is not positive")
        delta = temperature + 273.15 - REFERENCE_KELVIN
        rows.append([1.0, delta, delta * delta])
        values.append(math.log(value))
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    return math.exp(solution[0]), 0.0, float(solution[1]), float(solution[2])


def law(fitted, temperature_c, code, n0):
    value, exponent, linear, square = fitted
    delta = temperature_c + 273.15 - REFERENCE_KELVIN
    return value * trim_scale(n0, code) ** exponent * math.exp(linear * delta + square * delta * delta)


def resistor_constant(points):
    """kr of R = U_T / (kr I_Md), over (temperature_c, resistance, md_current) points, least squares in log."""
    logs = []
    for temperature, resistance, current in points:
        if not (resistance > 0 and current > 0):
            raise FitError(f"resistance {resistance} and Md current {current} must be positive")
        logs.append(math.log(thermal_voltage(temperature) / (resistance * current)))
    if not logs:
        raise FitError("no points for the resistor law")
    return math.exp(sum(logs) / len(logs))

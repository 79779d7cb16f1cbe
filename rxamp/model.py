# ------------------------------------------------------------------------------
# model.py  equations and ngspice runs of the Verilog-A model
# ------------------------------------------------------------------------------
"""The behavioural model rxamp_model, in NumPy and compiled for ngspice.

Every law quantity Q is given at 27 C and code 8 and follows
Q * s**Q_a * exp(Q_b1 * dT + Q_b2 * dT**2), with s = (n0 + code) / (n0 + 8)
and dT the temperature above 27 C. Each gyrator resistor is U_T / (kr * imd),
the channel conductance of Mr in weak inversion following its matched Md.
"""

import dataclasses
import math
import pathlib
import re

import numpy as np

from rxamp import acbench, measure, model_fit, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "rxamp.va"
OSDI = ROOT / "build" / "model" / "rxamp.osdi"
MODULE = "rxamp_model"
CARD = "rxamp_va"


LOAD_FARADS = acbench.LOAD_FARADS
SOURCE_OHMS = acbench.SOURCE_OHMS
POINTS_PER_PERIOD = 100

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

LAW_QUANTITIES = ("gm1", "gmp1", "go1", "cl1", "cg1", "imd1", "it1",
                  "gm2", "gmp2", "go2", "cl2", "cg2", "imd2", "it2",
                  "gf", "isup", "ipd")
LAW_TERMS = ("", "_a", "_b1", "_b2")
PARAMETERS = ("n0",
              *(quantity + term for quantity in LAW_QUANTITIES for term in LAW_TERMS),
              "kr1", "kr2", "cax1", "cax2",
              "kin", "tin", "kc", "tc", "kf", "tb",
              "co", "voc", "cin")

# Defaults of the Verilog-A source, with every law term at 0
DEFAULTS = dict.fromkeys(PARAMETERS, 0.0)
DEFAULTS.update({
    "n0":   10.5,
    "gm1":  5e-3,    "gmp1": 6e-4,    "go1":  2e-4,    "cl1":  150e-15,
    "cg1":  30e-15,  "imd1": 3e-6,    "it1":  6e-4,
    "gm2":  3.2e-3,  "gmp2": 4e-4,    "go2":  1.5e-4,  "cl2":  120e-15,
    "cg2":  15e-15,  "imd2": 2.5e-6,  "it2":  4e-4,
    "gf":   4e-3,    "isup": 1.5e-3,
    "kr1":  1.57,    "kr2":  1.17,    "cax1": 6e-15,   "cax2": 1e-15,
    "kin":  0.9,     "tin":  60e-9,   "kc":   0.9,     "tc":   40e-9,
    "kf":   0.8,     "tb":   40e-9,
    "co":   40e-15,  "voc":  0.45,    "cin":  20e-15,  "ipd":  2e-7,
})

# Bounds of the Verilog-A source, checked here so that ngspice never meets them
POSITIVE = ("n0", "gm1", "cg1", "imd1", "it1", "gm2", "cg2", "imd2", "it2", "gf",
            "kr1", "kr2", "kin", "tin", "kc", "tc", "kf", "tb")
NON_NEGATIVE = ("gmp1", "go1", "cl1", "gmp2", "go2", "cl2", "isup", "co", "cin", "ipd", "cax1", "cax2")


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    resistance_1: float
    resistance_2: float
    supply_current: float
    output_level: float


def check(params):
    """Every parameter present, known and finite, and within the model's bounds."""
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"missing model parameters: {', '.join(missing)}")
    unknown = sorted(set(params) - set(PARAMETERS))
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
    for name in PARAMETERS:
        try:
            value = float(params[name])
        except (TypeError, ValueError):
            raise ModelError(f"model parameter {name} is not a number: {params[name]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"model parameter {name} is not finite: {value}")
        if name in POSITIVE and value <= 0:
            raise ModelError(f"model parameter {name} must be positive: {value}")
        if name in NON_NEGATIVE and value < 0:
            raise ModelError(f"model parameter {name} must not be negative: {value}")


def _check_code(code):
    if not 0 <= code <= 15 or int(code) != code:
        raise ModelError(f"trim code {code} out of range")


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

thermal_voltage = model_fit.thermal_voltage


def law(params, name, temperature_c, code):
    """Value of a law quantity at a temperature and trim code."""
    if name not in LAW_QUANTITIES:
        raise ModelError(f"{name} is not a law quantity")
    check(params)
    _check_code(code)
    fitted = (params[name], params[f"{name}_a"], params[f"{name}_b1"], params[f"{name}_b2"])
    return model_fit.law(fitted, temperature_c, code, params["n0"])


def resistance(params, stage, temperature_c, code):
    """Gyrator resistor Mr of stage 1 or 2."""
    if stage not in (1, 2):
        raise ModelError(f"no stage {stage}")
    return thermal_voltage(temperature_c) / (params[f"kr{stage}"] * law(params, f"imd{stage}", temperature_c, code))


def stage_response(params, stage, frequencies_hz, temperature_c, code):
    """Small-signal gain from the pair's input to the stage output node."""
    gm, gmp, go, cl, cg = (law(params, f"{quantity}{stage}", temperature_c, code)
                           for quantity in ("gm", "gmp", "go", "cl", "cg"))
    return model_fit.stage_transfer(frequencies_hz, gm, gmp, go, cl, cg, params[f"cax{stage}"],
                                    resistance(params, stage, temperature_c, code))


def _highpass(s, tau):
    return s * tau / (1 + s * tau)


def response(params, frequencies_hz, temperature_c, code, load_farads=LOAD_FARADS, source_ohms=SOURCE_OHMS):
    """Differential gain (outp - outn) over the difference of the source EMFs.

    Each side is driven through `source_ohms` into the input pin's cin and each
    output is loaded by `load_farads`.
    """
    s = 2j * np.pi * np.asarray(frequencies_hz, dtype=complex)
    gf = law(params, "gf", temperature_c, code)
    source = 1 / (1 + s * source_ohms * params["cin"])
    coupling = (params["kin"] * _highpass(s, params["tin"])
                * params["kc"] * _highpass(s, params["tc"])
                * params["kf"] * _highpass(s, params["tb"]))
    stages = (stage_response(params, 1, frequencies_hz, temperature_c, code)
              * stage_response(params, 2, frequencies_hz, temperature_c, code))
    follower = gf / (gf + s * (params["co"] + load_farads))
    return source * coupling * stages * follower


def model_card(params, name):
    """The .model line of the compiled module, one law quantity a line."""
    check(params)
    groups = [["n0"],
              *([quantity + term for term in LAW_TERMS] for quantity in LAW_QUANTITIES),
              ["kr1", "kr2", "cax1", "cax2"],
              ["kin", "tin", "kc", "tc", "kf", "tb"],
              ["co", "voc", "cin"]]
    lines = [f".model {name} {MODULE}"]
    lines += ["+ " + " ".join(f"{key}={float(params[key]):.12g}" for key in group) for group in groups]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

# ngspice only warns about an unknown model parameter or model type and runs on
# without it, and it falls back to a transient op on a singular matrix, so those
# warnings count as failures here.
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|aborted|out of bounds|unrecognized parameter|"
                     r"unknown model type|unable to find definition|singular matrix|stepping failed", re.I)


def deck(params, temperature_c, code, supply, sources, analysis, load_farads=LOAD_FARADS, osdi=OSDI,
         powered_down=False):
    """Deck of the model at a trim code, loaded and powered like the macro's benches."""
    _check_code(code)
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = [f"* rxamp model, code {code}, {temperature_c} C, {supply} V",
             model_card(params, CARD).rstrip("\n"),
             f".temp {temperature_c}",
             f"vsupply vdd 0 {supply}",
             f"vpd pd 0 {supply if powered_down else 0}"]
    lines += [f"vtrim{bit} trim{bit} 0 {value * supply}" for bit, value in zip((3, 2, 1, 0), bits)]
    lines += [f"cloadp outp 0 {load_farads}",
              f"cloadn outn 0 {load_farads}",
              f"ndut vdd 0 inp inn outp outn pd trim3 trim2 trim1 trim0 {CARD}",
              *sources,
              ".control",
              f"pre_osdi '{pathlib.Path(osdi).resolve()}'",
              "op",
              "let r1 = @ndut[r1]",
              "let r2 = @ndut[r2]",
              "let supply = -i(vsupply)",
              "let level = v(outp)",
              "wrdata op.txt r1 r2 supply level",
              *analysis,
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def ac_sources(source_ohms):
    return ["vsourcep sp 0 dc 0 ac 0.5",
            "vsourcen sn 0 dc 0 ac 0.5 180",
            f"rsourcep sp inp {source_ohms}",
            f"rsourcen sn inn {source_ohms}"]


def simulate(folder, name, text, outputs, osdi=OSDI):
    """Run one deck in `folder` and fail on any error that ngspice reports."""
    folder = pathlib.Path(folder)
    if not pathlib.Path(osdi).is_file():
        raise ModelError(f"missing compiled model {osdi}; build it with make model")
    try:
        spice.run(folder, name, text, outputs=outputs, failure=FAILURE)
    except spice.SpiceError as problem:
        raise ModelError(str(problem)) from None
    except OSError as problem:
        raise ModelError(f"no .spiceinit for {folder}: {problem}") from None


def read_op(folder):
    """Gyrator resistors, supply current into vdd and outp level of the operating point."""
    try:
        columns = measure.read_columns(pathlib.Path(folder) / "op.txt", 8, least_rows=1)
    except measure.MeasureError as problem:
        raise ModelError(f"garbled operating point: {problem}") from None
    return OperatingPoint(*(float(column[0]) for column in columns[1::2]))


def ac_sweep(folder, params, temperature_c, code, supply, load_farads=LOAD_FARADS, source_ohms=SOURCE_OHMS,
             osdi=OSDI, powered_down=False):
    """Frequency and differential gain in dB, 10 MHz to 20 GHz at 40 points a decade."""
    analysis = ["ac dec 40 10meg 20g",
                "let gain = vdb(outp,outn)",
                "wrdata ac.txt gain"]
    text = deck(params, temperature_c, code, supply, ac_sources(source_ohms), analysis, load_farads, osdi,
                powered_down)
    simulate(folder, "ac", text, ("op.txt", "ac.txt"), osdi)
    try:
        frequency, gain = measure.read_columns(pathlib.Path(folder) / "ac.txt", 2)
    except measure.MeasureError as problem:
        raise ModelError(f"garbled ac output: {problem}") from None
    return frequency, gain


def run_ac(folder, params, temperature_c, code, supply, load_farads=LOAD_FARADS, source_ohms=SOURCE_OHMS,
           osdi=OSDI, powered_down=False):
    """Gain at 100 MHz, bandwidth and peaking of the compiled model.

    The levels hold each stage's gyrator resistor from the operating point. The
    model carries no common mode inside, so the stage output levels are NaN.
    """
    frequency, gain = ac_sweep(folder, params, temperature_c, code, supply, load_farads, source_ohms, osdi,
                               powered_down)
    point = read_op(folder)
    try:
        figures = (measure.value_at(frequency, gain, 100e6),
                   measure.bandwidth(frequency, gain),
                   measure.peaking(frequency, gain))
    except measure.MeasureError as problem:
        raise ModelError(f"ac output of {folder}: {problem}") from None
    return acbench.Response(*figures, {"stage 1": (math.nan, point.resistance_1, point.resistance_1),
                                       "stage 2": (math.nan, point.resistance_2, point.resistance_2)},
                            point.supply_current * 1e3)


def run_op(folder, params, temperature_c, code, supply, osdi=OSDI, powered_down=False):
    """Operating point with the inputs held at 0 V through the source resistors."""
    text = deck(params, temperature_c, code, supply, ac_sources(SOURCE_OHMS), [], LOAD_FARADS, osdi, powered_down)
    simulate(folder, "op", text, ("op.txt",), osdi)
    return read_op(folder)


def run_tran(folder, params, temperature_c, code, supply, amplitude, frequency, periods, osdi=OSDI):
    """Time and outp - outn for a differential sine of `amplitude` (V peak, across the sources)."""
    if not amplitude > 0 or not frequency > 0 or int(periods) != periods or periods < 1:
        raise ModelError("the tone needs a positive amplitude and frequency and a whole number of periods")
    step = 1 / (frequency * POINTS_PER_PERIOD)
    sources = [f"vsourcep sp 0 dc 0 sin(0 {amplitude / 2} {frequency})",
               f"vsourcen sn 0 dc 0 sin(0 {amplitude / 2} {frequency} 0 0 180)",
               f"rsourcep sp inp {SOURCE_OHMS}",
               f"rsourcen sn inn {SOURCE_OHMS}"]
    analysis = [f"tran {step:.6g} {periods / frequency:.6g} 0 {step:.6g}",
                "let output = v(outp) - v(outn)",
                "wrdata tran.txt output"]
    text = deck(params, temperature_c, code, supply, sources, analysis, LOAD_FARADS, osdi)
    simulate(folder, "tran", text, ("op.txt", "tran.txt"), osdi)
    try:
        time, output = measure.read_columns(pathlib.Path(folder) / "tran.txt", 2)
    except measure.MeasureError as problem:
        raise ModelError(f"garbled transient output: {problem}") from None
    return time, output

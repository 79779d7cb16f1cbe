# ------------------------------------------------------------------------------
# bench_model.py  Verilog-A model fitted and compared at a corner
# ------------------------------------------------------------------------------
"""Bench model: block runs, the model's fit, and its bandwidth against the transistors.

Block runs of the assembled macro at -20, 27 and 85 C and at codes 0, 8 and
15 give each block's transfer between its own ports, with its real source and
load, and the operating point of the bias and core devices. model_fit turns
them into the model's parameters, and the compiled model is then run at the
three temperatures at codes 0, 15 and the code that the trim procedure gives
this part. Codes 0 and 15 are fit points, the trimmed code is not (unless it
is 8). Run by signoff with $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and
$SIGNOFF_VDD set.
"""

import json
import math
import pathlib
import re
import statistics
import sys

import numpy as np

from rxamp import acbench, headroom, measure, model, model_fit, spice, trim

TEMPERATURES = (-20, 27, 85)
FIT_CODES = (0, 8, 15)
REFERENCE_C = 27  # the laws' reference temperature (model_fit.REFERENCE_KELVIN)
POWERDOWN_RAMP = 20e-9
POWERDOWN_STOP = 1e-6
PARAMETERS_FILE = "model_parameters.json"
CENTRE_FILE = "trim_centre.json"

# differential probes, block input and output nets
PROBES = {
    "source": None,
    "gate1": ("xdut.gp", "xdut.gn"),
    "stage1": ("xdut.xcore.x1p", "xdut.xcore.x1n"),
    "gate2": ("xdut.xcore.g2p", "xdut.xcore.g2n"),
    "stage2": ("xdut.corep", "xdut.coren"),
    "output": ("outp", "outn"),
}

# nets of each stage in the gain core: output, inductor gate, Md gate, tail
STAGE_NETS = {
    1: {"p": ("x1p", "a1p", "vrg1p"), "n": ("x1n", "a1n", "vrg1n"), "tail": "tail1"},
    2: {"p": ("outp", "a2p", "vrg2p"), "n": ("outn", "a2n", "vrg2n"), "tail": "tail2"},
}
BUFFER = "xdut.xbuffer"
FOLLOWER, SINK = "xfp", "xsinkp"
LAW_QUANTITIES = ("gm", "gmp", "go", "cl", "cg", "imd", "it")


class ModelBenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Devices of the core, found by their nets
# ------------------------------------------------------------------------------

def core_devices(netlist_text):
    """Instance names of the core's devices by role, stage and side."""
    definitions = headroom.subcircuits(netlist_text)
    if "gain_core" not in definitions:
        raise ModelBenchError("no gain_core subcircuit in the netlist")
    mos = []
    for words in definitions["gain_core"]:
        positional = [word.lower() for word in words[1:] if "=" not in word]
        if positional and positional[-1] in headroom.MOS and len(positional) == 5:
            drain, gate, source, _ = positional[:4]
            mos.append((words[0].lower(), positional[-1], gate, {drain, source}))
    roles = {}
    for stage, nets in STAGE_NETS.items():
        tail = nets["tail"]
        roles[("tail", stage)] = [(name, kind) for name, kind, gate, ends in mos
                                  if gate == "vtail" and ends == {tail, "vss"}]
        for side in ("p", "n"):
            output, inductor_gate, md_gate = nets[side]
            roles[("pair", stage, side)] = [(name, kind) for name, kind, gate, ends in mos
                                            if ends == {output, tail}]
            roles[("bleed", stage, side)] = [(name, kind) for name, kind, gate, ends in mos
                                             if gate == f"vg{stage}" and ends == {output, "vdd"}]
            roles[("inductor", stage, side)] = [(name, kind) for name, kind, gate, ends in mos
                                                if gate == inductor_gate and ends == {output, "vdd"}]
            roles[("resistor", stage, side)] = [(name, kind) for name, kind, gate, ends in mos
                                                if gate == md_gate and ends == {output, inductor_gate}]
            roles[("diode", stage, side)] = [(name, kind) for name, kind, gate, ends in mos
                                             if gate == md_gate and md_gate in ends]
    empty = [role for role, found in roles.items() if not found]
    if empty:
        raise ModelBenchError(f"no devices found in the gain core for {empty[0]}")
    return roles


def vector(name, kind, quantity, path="xdut.xcore"):
    return f"@n.{path}.{name}.n{kind}[{quantity}]"


def quantities(roles):
    wanted = []
    for role, found in roles.items():
        measured = {"tail": ("ids",), "pair": ("gds",), "bleed": ("gds",), "inductor": ("gds", "gm"),
                    "resistor": ("gds",), "diode": ("ids",)}[role[0]]
        wanted += [vector(name, kind, quantity) for name, kind in found for quantity in measured]
    wanted += [vector(name, "sg13_lv_nmos", quantity, BUFFER) for name in (FOLLOWER, SINK)
               for quantity in ("gm", "gds")]
    return wanted


# ------------------------------------------------------------------------------
# Block run
# ------------------------------------------------------------------------------

def block_deck(header, netlist, code, temperature, supply, wanted):
    lines = acbench.macro("rxamp block run", header, netlist, code, temperature, supply)
    lines += ["vsourcep sp 0 dc 0 ac 0.5",
              "vsourcen sn 0 dc 0 ac 0.5 180",
              f"rsourcep sp inp {acbench.SOURCE_OHMS}",
              f"rsourcen sn inn {acbench.SOURCE_OHMS}",
              acbench.SHUNT_OPTION,
              ".control",
              "op",
              "print i(vsupply) v(outp) v(outn)",
              *[f"print {item}" for item in wanted],
              "ac dec 40 100k 20g"]
    names = []
    for name, nets in PROBES.items():
        if nets:
            lines.append(f"let {name} = v({nets[0]}) - v({nets[1]})")
            names.append(name)
    lines += ["let pin = v(inp) - v(inn)",
              "let pincurrent = i(vsourcep)",
              f"wrdata probes.txt {' '.join(names)} pin pincurrent",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def powerdown_deck(header, netlist, temperature, supply):
    lines = acbench.macro("rxamp power-down", header, netlist, trim.CENTRE_CODE, temperature, supply)
    lines = [f"vpd pd 0 {supply}" if line == "vpd pd 0 0" else line for line in lines]
    lines += [f"rsourcep inp 0 {acbench.SOURCE_OHMS}",
              f"rsourcen inn 0 {acbench.SOURCE_OHMS}",
              ".control",
              "op",
              "print i(vsupply)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def powerdown_transient_deck(header, netlist, temperature, supply):
    lines = acbench.macro("rxamp power-down", header, netlist, trim.CENTRE_CODE, temperature, supply,
                          f"pwl(0 0 {POWERDOWN_RAMP} {supply})")
    lines = [f"vpd pd 0 {supply}" if line == "vpd pd 0 0" else line for line in lines]
    lines += [f"rsourcep inp 0 {acbench.SOURCE_OHMS}",
              f"rsourcen inn 0 {acbench.SOURCE_OHMS}",
              ".option method=gear",
              f".tran 1n {POWERDOWN_STOP}",
              ".control",
              "run",
              f"meas tran idle avg i(vsupply) from={POWERDOWN_STOP * 0.8} to={POWERDOWN_STOP}",
              "let powerdown = idle",
              "print powerdown",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def powerdown_current(folder, header_text, netlist_text, temperature, supply):
    """Supply current with pd high, from an operating point.

    Where the operating point finds no solution (the power-down state has
    floating nodes), the current is averaged at the end of a transient from a
    supply ramp instead.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(netlist_text)
    try:
        printed = spice.run(folder, "powerdown", powerdown_deck(folder / "header.spice", folder / "cells.spice",
                                                                temperature, supply))
        name = "i(vsupply)"
    except spice.SpiceError:
        try:
            printed = spice.run(folder, "powerdown_tran", powerdown_transient_deck(
                folder / "header.spice", folder / "cells.spice", temperature, supply))
            name = "powerdown"
        except spice.SpiceError as error:
            raise ModelBenchError(str(error)) from None
    values = printed_values(printed)
    if name not in values:
        raise ModelBenchError(f"{folder}: no power-down supply current printed")
    return -values[name]


def printed_values(text):
    values = {}
    for match in re.finditer(r"^(\S+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise ModelBenchError(f"unreadable value {match[0]}") from None
    return values


def read_probes(path):
    """Frequency and complex responses of the probes, from wrdata's scale, real and imaginary columns."""
    names = [name for name, nets in PROBES.items() if nets] + ["pin", "pincurrent"]
    columns = measure.read_columns(path, 3 * len(names))
    frequency = columns[0]
    responses = {"source": 1.0 + 0 * frequency}
    for index, name in enumerate(names):
        responses[name] = columns[3 * index + 1] + 1j * columns[3 * index + 2]
    return frequency, responses


def block_run(folder, header_text, netlist_text, code, temperature, supply):
    """One block run: fitted block parameters and the macro's own figures at that point."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(netlist_text)
    roles = core_devices(netlist_text)
    wanted = quantities(roles)
    try:
        printed = spice.run(folder, "block", block_deck(folder / "header.spice", folder / "cells.spice", code,
                                                        temperature, supply, wanted))
    except spice.SpiceError as error:
        raise ModelBenchError(str(error)) from None
    values = printed_values(printed)
    missing = [item for item in wanted + ["i(vsupply)", "v(outp)", "v(outn)"] if item.lower() not in values]
    if missing:
        raise ModelBenchError(f"{folder}: no value printed for {missing[0]}")
    frequency, responses = read_probes(folder / "probes.txt")
    return fit_point(frequency, responses, values, roles, temperature, code)


def fit_point(frequency, responses, values, roles, temperature, code):
    def total(role, quantity):
        return sum(abs(values[vector(name, kind, quantity).lower()]) for name, kind in roles[role])

    point = {"temperature": temperature, "code": code}
    for stage in STAGE_NETS:
        sides = []
        for side in ("p", "n"):
            conductance = sum(total((role, stage, side), "gds") for role in ("pair", "bleed", "inductor"))
            sides.append((1 / total(("resistor", stage, side), "gds"), conductance,
                          total(("diode", stage, side), "ids"), total(("inductor", stage, side), "gm")))
        resistance, conductance, md_current, inductor_gm = (statistics.fmean(items) for items in zip(*sides))
        before, after = ("gate1", "stage1") if stage == 1 else ("gate2", "stage2")
        fitted = model_fit.stage_fit(frequency, responses[after] / responses[before], resistance, inductor_gm,
                                     conductance)
        point[f"r{stage}"] = resistance
        point[f"imd{stage}"] = md_current
        point[f"it{stage}"] = total(("tail", stage), "ids")
        point[f"residual{stage}"] = fitted.pop("residual")
        point.update({f"{name}{stage}": value for name, value in fitted.items()})

    point["kin"], point["tin"] = model_fit.highpass_fit(frequency, responses["gate1"])
    point["kc"], point["tc"] = model_fit.highpass_fit(frequency, responses["gate2"] / responses["stage1"])
    buffer = responses["output"] / responses["stage2"]
    flat, point["tb"] = model_fit.highpass_fit(frequency, buffer)
    follower = sum(abs(values[vector(name, "sg13_lv_nmos", quantity, BUFFER).lower()])
                   for name, quantity in ((FOLLOWER, "gm"), (FOLLOWER, "gds"), (SINK, "gds")))
    point["gf"] = follower
    point["kf"], point["co"] = model_fit.follower_fit(frequency, buffer, follower, acbench.LOAD_FARADS)
    at_ghz = abs(frequency - 1e9).argmin()
    admittance = -responses["pincurrent"][at_ghz] / responses["pin"][at_ghz]
    point["cin"] = max(2 * admittance.imag / (2 * math.pi * frequency[at_ghz]), 0.0)
    point["isup"] = -values["i(vsupply)"]
    point["voc"] = (values["v(outp)"] + values["v(outn)"]) / 2

    gain = 20 * np.log10(np.abs(responses["output"]))
    point["bw_hz"] = measure.bandwidth(frequency, gain)
    point["gain_db"] = measure.value_at(frequency, gain, 100e6)
    return point


# ------------------------------------------------------------------------------
# Parameters from the fit points
# ------------------------------------------------------------------------------

def parameters(points, powerdown):
    """The model's parameters from block runs over temperature and code, and power-down currents."""
    centre = [point for point in points if point["temperature"] == REFERENCE_C]
    n0 = model_fit.trim_offset([point["code"] for point in centre],
                               [point["it1"] + point["it2"] for point in centre])
    result = {"n0": n0}

    def fitted_law(name, fitted):
        result.update(dict(zip((name, f"{name}_a", f"{name}_b1", f"{name}_b2"), fitted)))

    for name in [f"{quantity}{stage}" for stage in STAGE_NETS for quantity in LAW_QUANTITIES] + ["gf", "isup"]:
        fitted_law(name, model_fit.law_fit([(point["temperature"], point["code"], point[name])
                                            for point in points], n0))
    fitted_law("ipd", model_fit.temperature_law(powerdown.items()))
    for stage in STAGE_NETS:
        result[f"kr{stage}"] = model_fit.resistor_constant(
            [(point["temperature"], point[f"r{stage}"], point[f"imd{stage}"]) for point in points])
    for name in ("cax1", "cax2", "kin", "tin", "kc", "tc", "kf", "tb", "co", "voc", "cin"):
        result[name] = statistics.fmean(point[name] for point in points)
    model.check(result)
    return {name: float(result[name]) for name in model.PARAMETERS}


def resistor_error(points, fitted):
    """Largest error of the model's resistor law against Mr in the block runs, in percent."""
    return max(abs(model.resistance(fitted, stage, point["temperature"], point["code"]) / point[f"r{stage}"] - 1)
               for point in points for stage in STAGE_NETS) * 100


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def fit_corner(folder, header, netlist, supply, report=print):
    """Block runs at the fit points and the parameters fitted from them."""
    points = []
    for temperature in TEMPERATURES:
        for code in FIT_CODES:
            point = block_run(folder / f"block_{temperature}_{code}", header, netlist, code, temperature, supply)
            report(f"block run {temperature} C, code {code}: stage 1 gm {point['gm1'] * 1e3:.2f} mS, "
                   f"cax {point['cax1'] * 1e15:.1f} fF, R {point['r1'] / 1e3:.2f} kohm, "
                   f"cl {point['cl1'] * 1e15:.1f} fF, cg {point['cg1'] * 1e15:.1f} fF; stage 2 gm "
                   f"{point['gm2'] * 1e3:.2f} mS, cax {point['cax2'] * 1e15:.1f} fF, "
                   f"R {point['r2'] / 1e3:.2f} kohm, cl {point['cl2'] * 1e15:.1f} fF, cg {point['cg2'] * 1e15:.1f} fF; "
                   f"fit residual {max(point['residual1'], point['residual2']) * 100:.1f} %")
            points.append(point)
    powerdown = {temperature: powerdown_current(folder / f"powerdown_{temperature}", header, netlist,
                                                temperature, supply)
                 for temperature in TEMPERATURES}
    report("power-down current " + ", ".join(f"{current * 1e9:.1f} nA at {temperature} C"
                                              for temperature, current in powerdown.items()))
    return points, parameters(points, powerdown)


def main():
    header, netlist, folder, supply = acbench.signoff_inputs("model")

    # Fit
    points, fitted = fit_corner(folder, header, netlist, supply)
    (folder / PARAMETERS_FILE).write_text(json.dumps(fitted, indent=1, sort_keys=True) + "\n")
    print(f"model: n0 {fitted['n0']:.2f}, kr1 {fitted['kr1']:.3f}, kr2 {fitted['kr2']:.3f}; "
          f"parameters in {folder / PARAMETERS_FILE}")
    print(f"r_error_pct = {resistor_error(points, fitted):.3f}")

    # Trimmed code, as bench trimmed picks it
    centre, choice = acbench.production_trim(folder / "trim", header, netlist)
    trimmed = choice.code
    print(f"trim: {centre.bandwidth_hz / 1e6:.1f} MHz and {centre.supply_ma:.4f} mA at code {trim.CENTRE_CODE}, "
          f"code {trimmed}")
    (folder / CENTRE_FILE).write_text(json.dumps({"bandwidth_hz": centre.bandwidth_hz,
                                                  "supply_ma": centre.supply_ma}, indent=1) + "\n")

    # Model against transistors
    errors = []
    for temperature in TEMPERATURES:
        for code in sorted({0, trimmed, 15}):
            fit_run = next((point for point in points if point["temperature"] == temperature
                            and point["code"] == code), None)
            transistor = fit_run["bw_hz"] if fit_run else acbench.run(
                folder / f"macro_{temperature}_{code}", header, netlist, code, temperature, supply).bandwidth_hz
            behaviour = model.run_ac(folder / f"model_{temperature}_{code}", fitted, temperature, code,
                                     supply).bandwidth_hz
            error = (behaviour / transistor - 1) * 100
            errors.append(abs(error))
            print(f"point {temperature} C, code {code}: transistors {transistor / 1e6:.1f} MHz, "
                  f"model {behaviour / 1e6:.1f} MHz, error {error:+.2f} %"
                  f"{'' if fit_run else ' (not a fit point)'}")
    print(f"bw_error_pct = {max(errors):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelBenchError, model_fit.FitError, model.ModelError, acbench.BenchError, measure.MeasureError,
            trim.TrimError) as problem:
        print(f"bench model failed: {problem}", file=sys.stderr)
        sys.exit(1)

# ------------------------------------------------------------------------------
# core_analysis.py  active-inductor figures and temperature sensitivities
# ------------------------------------------------------------------------------
"""Per-stage figures of the gain core against temperature and current.

Each run places the four blocks as in the top level, with the core's current
references (vbp, vtp, vtn) fed from ideal currents so that the core current and
I_R can be moved apart from temperature; the bias block supplies every other
net. At each point the operating point gives g_mp, R and the currents, and a
differential current driven into each stage output gives its admittance,
fitted as Y = g_o + jw C_L + g_mp / (1 + jw tau), so C_g = tau / R and the
peaking factor m = R C_g g_mp / C_L. The chain's gain and bandwidth come from a
100 ohm source at the input.

    python3 -m rxamp.core_analysis [--corners tt_1v20_27c,...] [--jobs 2]
"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from rxamp import measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ("bias", "input_coupling", "gain_core", "output_buffer")
WORK = ROOT / "build" / "analysis"

# Corners of the locked limits: process, supply, passives
CORNERS = {
    "tt_1v20_27c":  ("tt", 1.20, "typ"),
    "ss_1v08_m20c": ("ss", 1.08, "wcs"),
    "ff_1v32_85c":  ("ff", 1.32, "bcs"),
    "ff_1v08_85c":  ("ff", 1.08, "bcs"),
}
TEMPERATURES = (-20, 27, 85)
SCALES = (0.8, 1.2)

# Reference currents at code 8 (s = 1.2333), interface of the bias block
CODE8_SCALE = 0.7 + 8 / 15
CORE_REFERENCE = 10e-6 * CODE8_SCALE
IR_REFERENCE = 1.0e-6 * CODE8_SCALE

# Stage outputs and device groups, as instance paths in the deck
STAGES = {
    "stage 1": {"plus": "xcore.x1p", "minus": "xcore.x1n",
                "ai": "xcore.xai1p_*", "resistor": "xcore.xr1p_*", "bleed": "xcore.xbleed1p_*",
                "pair": "xcore.xpair1n_*", "tail": "xcore.xtail1_*", "md": "xcore.xsrc1p"},
    "stage 2": {"plus": "corep", "minus": "coren",
                "ai": "xcore.xai2p_*", "resistor": "xcore.xr2p_*", "bleed": "xcore.xbleed2p_*",
                "pair": "xcore.xpair2n_*", "tail": "xcore.xtail2_*", "md": "xcore.xsrc2p"},
}
QUANTITIES = ("ids", "gm", "gds")


class AnalysisError(RuntimeError):
    pass


@dataclasses.dataclass
class StageFigures:
    g_mp: float
    g_o: float
    resistance: float
    c_g: float
    c_l: float
    ai_current: float
    bleed_current: float
    tail_current: float
    ir_current: float

    @property
    def g_l(self):
        return self.g_mp + self.g_o

    @property
    def m(self):
        return self.resistance * self.c_g * self.g_mp / self.c_l


# ------------------------------------------------------------------------------
# Fit of a stage's output admittance
# ------------------------------------------------------------------------------

def fit_admittance(frequency, admittance, taus=None):
    """Fit Y = g_o + jw C_L + g_mp / (1 + jw tau); returns g_o, C_L, g_mp, tau.

    For each trial tau the other three enter linearly, so tau is searched on a
    logarithmic grid and refined once around the best point.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.shape != admittance.shape or frequency.size < 8:
        raise AnalysisError("admittance fit needs eight or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise AnalysisError("admittance holds non-finite values")
    omega = 2 * math.pi * frequency
    scale = np.abs(admittance)

    def solve(tau):
        columns = np.stack([np.ones_like(omega), 1j * omega, 1 / (1 + 1j * omega * tau)], axis=1)
        weighted = columns / scale[:, None]
        target = admittance / scale
        matrix = np.concatenate([weighted.real, weighted.imag])
        vector = np.concatenate([target.real, target.imag])
        solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
        residual = np.sum((matrix @ solution - vector) ** 2)
        return residual, solution

    grid = np.logspace(-13, -8, 201) if taus is None else np.asarray(taus)
    best = min(grid, key=lambda tau: solve(tau)[0])
    fine = np.logspace(math.log10(best) - 0.03, math.log10(best) + 0.03, 121)
    tau = min(fine, key=lambda value: solve(value)[0])
    residual, (g_o, c_l, g_mp) = solve(tau)
    if residual > 1e-3 * frequency.size:
        raise AnalysisError(f"admittance does not fit one active-inductor load (residual {residual:.3g})")
    if min(g_o, c_l, g_mp) <= 0:
        raise AnalysisError(f"fit gives a non-physical load: g_o {g_o:.3g} S, C_L {c_l:.3g} F, g_mp {g_mp:.3g} S")
    return g_o, c_l, g_mp, tau


# ------------------------------------------------------------------------------
# Sensitivities and laws
# ------------------------------------------------------------------------------

def log_slope(low, high, low_value, high_value):
    """d ln(value) / d(x) from two points."""
    if min(low_value, high_value) <= 0:
        raise AnalysisError("sensitivity of a non-positive figure")
    return (math.log(high_value) - math.log(low_value)) / (high - low)


def laws(temperature_slopes, core_slopes, ir_slopes):
    """Slopes d ln I / dT of the core current and of I_R that hold bandwidth and m.

    Each argument is a pair (bandwidth, m) of sensitivities: to temperature at
    fixed currents (per kelvin), and to ln of the core current and of I_R. The
    two laws null the first-order temperature sensitivity of both.
    """
    matrix = np.array([[core_slopes[0], ir_slopes[0]], [core_slopes[1], ir_slopes[1]]], dtype=float)
    if abs(np.linalg.det(matrix)) < 1e-9:
        raise AnalysisError("core current and I_R move bandwidth and m alike; no pair of laws holds both")
    core, ir = np.linalg.solve(matrix, -np.asarray(temperature_slopes, dtype=float))
    return core, ir


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def corner_header(process, passives):
    return "\n".join([f".lib cornerMOSlv.lib mos_{process}",
                      f".lib cornerRES.lib res_{passives}",
                      f".lib cornerCAP.lib cap_{passives}",
                      f".lib cornerDIO.lib dio_{process}"])


def code_pins(supply, code=8):
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    return [f"vtrim{bit} trim{bit} 0 {value * supply}" for bit, value in zip((3, 2, 1, 0), bits)]


def deck(corner, temperature, core_scale, ir_scale, devices):
    process, supply, passives = CORNERS[corner]
    core_amps = CORE_REFERENCE * core_scale
    ir_amps = IR_REFERENCE * ir_scale
    vectors = [f"@n.{path}.n{model}[{quantity}]" for path, model in devices for quantity in QUANTITIES]
    probes = []
    for stage in STAGES.values():
        probes += [f"v({stage['plus']})", f"v({stage['minus']})"]
    lines = [f"* gain core analysis, {corner}, {temperature} C, core x{core_scale}, I_R x{ir_scale}",
             corner_header(process, passives),
             *[f".include {ROOT / 'circuits' / f'{cell}.sp'}" for cell in CELLS],
             f".temp {temperature}",
             f"vsupply vdd 0 {supply}",
             "vpd pd 0 0",
             *code_pins(supply),
             "xbias   vdd 0 pd trim3 trim2 trim1 trim0 pdb vbn own_vbp own_vtn own_vtp vcm vcmb settle settleb vbf bias",
             "xinput  vdd 0 inp inn gp gn vcm settle settleb input_coupling",
             "xcore   vdd 0 gp gn corep coren pd pdb vbn vbp vtn vtp vcm settle settleb vb1 vb1 vb2 vb2 gain_core",
             "xbuffer vdd 0 corep coren outp outn pd vbf vcmb settle settleb output_buffer",
             "",
             "* core references",
             f"ibp vbp 0 {core_amps:.6g}",
             "xdbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.5u",
             f"itp vtp 0 {ir_amps:.6g}",
             "xdtp vtp vtp vdd vdd sg13_lv_pmos w=4u l=2u",
             f"itn vdd vtn {ir_amps:.6g}",
             "xdtn vtn vtn 0 0 sg13_lv_nmos w=4u l=4u",
             "",
             "* source, load and stage drive",
             "vsourcep sp 0 dc 0 ac 0.5",
             "vsourcen sn 0 dc 0 ac 0.5 180",
             "rsourcep sp inp 50",
             "rsourcen sn inn 50",
             "cloadp outp 0 100f",
             "cloadn outn 0 100f"]
    for index, stage in enumerate(STAGES.values(), start=1):
        lines += [f"idrive{index}p 0 {stage['plus']} dc 0 ac 0",
                  f"idrive{index}n 0 {stage['minus']} dc 0 ac 0 180"]
    lines += [".control", "set wr_singlescale", "op"]
    lines += [f"print {vector}" for vector in vectors]
    lines += ["ac dec 20 1meg 20g", "let chain = vdb(outp, outn)", "wrdata chain.txt chain",
              "alter @vsourcep[acmag] = 0", "alter @vsourcen[acmag] = 0"]
    for index, stage in enumerate(STAGES.values(), start=1):
        lines += [f"alter @idrive{index}p[acmag] = 1", f"alter @idrive{index}n[acmag] = 1",
                  "ac dec 10 10meg 10g",
                  f"let admittance = 2 / (v({stage['plus']}) - v({stage['minus']}))",
                  f"wrdata stage{index}.txt admittance",
                  f"alter @idrive{index}p[acmag] = 0", f"alter @idrive{index}n[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_devices():
    """(instance path, model) of every MOS in the core, from its netlist."""
    text = re.sub(r"\n\+", " ", (ROOT / "circuits" / "gain_core.sp").read_text())
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower() if positional else ""
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            found.append((f"xcore.{words[0].lower()}", model))
    return found


def parse_op(text, devices):
    values = {}
    for match in re.finditer(r"^(@n\.\S+\[\w+\])\s*=\s*(\S+)", text, re.M):
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise AnalysisError(f"unreadable value {match[0]}") from None
    table = {}
    for path, model in devices:
        try:
            table[path] = {quantity: values[f"@n.{path}.n{model}[{quantity}]"] for quantity in QUANTITIES}
        except KeyError:
            raise AnalysisError(f"no operating point printed for {path}") from None
    return table


def group_sum(table, pattern, quantity):
    import fnmatch
    members = [values[quantity] for path, values in table.items() if fnmatch.fnmatchcase(path, pattern)]
    if not members:
        raise AnalysisError(f"no device matches {pattern}")
    return sum(abs(value) for value in members)


def run_point(corner, temperature, core_scale, ir_scale):
    """One operating point and its three AC runs; returns stage figures and chain."""
    folder = WORK / corner / f"t{temperature}_c{core_scale}_r{ir_scale}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spice.write_init(folder)
    devices = core_devices()
    (folder / "analysis.sp").write_text(deck(corner, temperature, core_scale, ir_scale, devices))
    done = subprocess.run(["ngspice", "-b", "analysis.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=900, env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "analysis.log").write_text(done.stdout + done.stderr)
    failed = [line for line in done.stdout.splitlines() if line.lower().startswith(("error", "fatal"))]
    if done.returncode != 0 or failed:
        raise AnalysisError(f"ngspice failed in {folder}: {failed[:3] or done.returncode}")
    table = parse_op(done.stdout, devices)

    figures = {}
    for index, (name, stage) in enumerate(STAGES.items(), start=1):
        frequency, real, imaginary = measure.read_columns(folder / f"stage{index}.txt", 3)
        g_o, c_l, g_mp_fit, tau = fit_admittance(frequency, real + 1j * imaginary)
        resistance = 1 / group_sum(table, stage["resistor"], "gds")
        g_mp = group_sum(table, stage["ai"], "gm")
        figures[name] = StageFigures(g_mp, g_o + g_mp_fit - g_mp, resistance, tau / resistance, c_l,
                                     group_sum(table, stage["ai"], "ids"),
                                     group_sum(table, stage["bleed"], "ids"),
                                     group_sum(table, stage["tail"], "ids"),
                                     group_sum(table, stage["md"], "ids"))
    frequency, gain = measure.read_columns(folder / "chain.txt", 2)
    chain = (measure.value_at(frequency, gain, 100e6), measure.bandwidth(frequency, gain),
             measure.peaking(frequency, gain))
    return figures, chain


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def points():
    listed = [(temperature, 1.0, 1.0) for temperature in TEMPERATURES]
    listed += [(27, scale, 1.0) for scale in SCALES]
    listed += [(27, 1.0, scale) for scale in SCALES]
    return listed


def report(corner, results):
    print(f"\n{corner}  (core references at code 8: vbp {CORE_REFERENCE * 1e6:.2f} uA, "
          f"I_R {IR_REFERENCE * 1e6:.2f} uA, scaled as listed)")
    print(f"{'point':22s} {'stage':8s} {'g_mp mS':>8s} {'g_L mS':>8s} {'R kohm':>8s} {'C_g fF':>8s} "
          f"{'C_L fF':>8s} {'m':>6s} {'AI uA':>7s} {'bleed':>7s} {'tail':>7s} {'I_R uA':>7s}")
    for (temperature, core_scale, ir_scale), (figures, chain) in results.items():
        label = f"{temperature:+d} C core x{core_scale} I_R x{ir_scale}"
        for name, stage in figures.items():
            print(f"{label:22s} {name:8s} {stage.g_mp * 1e3:8.3f} {stage.g_l * 1e3:8.3f} "
                  f"{stage.resistance / 1e3:8.2f} {stage.c_g * 1e15:8.1f} {stage.c_l * 1e15:8.1f} "
                  f"{stage.m:6.3f} {stage.ai_current * 1e6:7.1f} {stage.bleed_current * 1e6:7.1f} "
                  f"{stage.tail_current * 1e6:7.1f} {stage.ir_current * 1e6:7.3f}")
        gain, bandwidth, peaking = chain
        print(f"{label:22s} chain    gain {gain:.2f} dB, bandwidth {bandwidth / 1e6:.1f} MHz, "
              f"peaking {peaking:.2f} dB")

    def figures_of(point):
        figures, (_, bandwidth, _) = results[point]
        return bandwidth, np.mean([stage.m for stage in figures.values()])

    cold, warm, hot = (figures_of((temperature, 1.0, 1.0)) for temperature in TEMPERATURES)
    core_low, core_high = figures_of((27, 0.8, 1.0)), figures_of((27, 1.2, 1.0))
    ir_low, ir_high = figures_of((27, 1.0, 0.8)), figures_of((27, 1.0, 1.2))
    temperature_slopes = [log_slope(TEMPERATURES[0], TEMPERATURES[2], cold[index], hot[index]) for index in (0, 1)]
    core_slopes = [log_slope(math.log(0.8), math.log(1.2), core_low[index], core_high[index]) for index in (0, 1)]
    ir_slopes = [log_slope(math.log(0.8), math.log(1.2), ir_low[index], ir_high[index]) for index in (0, 1)]
    print("sensitivities of ln bandwidth and ln m: "
          f"per kelvin {temperature_slopes[0] * 1e3:+.3f} and {temperature_slopes[1] * 1e3:+.3f} (x1e-3), "
          f"to ln core current {core_slopes[0]:+.3f} and {core_slopes[1]:+.3f}, "
          f"to ln I_R {ir_slopes[0]:+.3f} and {ir_slopes[1]:+.3f}")
    core_law, ir_law = laws(temperature_slopes, core_slopes, ir_slopes)
    span = TEMPERATURES[2] - TEMPERATURES[0]
    print(f"laws that hold bandwidth and m: core current {core_law * 1e3:+.3f} and I_R {ir_law * 1e3:+.3f} "
          f"(x1e-3 per kelvin), that is {math.expm1(core_law * span) * 100:+.1f} % and "
          f"{math.expm1(ir_law * span) * 100:+.1f} % from {TEMPERATURES[0]} to {TEMPERATURES[2]} C")
    return core_law, ir_law


def main(argv=None):
    parser = argparse.ArgumentParser(description="active-inductor figures of the gain core")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise AnalysisError(f"unknown corners {unknown}")
    jobs = [(corner, point) for corner in corners for point in points()]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        outcomes = list(pool.map(run_point, *zip(*[(corner, *point) for corner, point in jobs])))
    for corner in corners:
        report(corner, {point: outcome for (name, point), outcome in zip(jobs, outcomes) if name == corner})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AnalysisError, measure.MeasureError) as problem:
        print(f"core analysis failed: {problem}", file=sys.stderr)
        sys.exit(1)

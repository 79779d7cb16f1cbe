# ------------------------------------------------------------------------------
# figures.py  datasheet figures from the sweeps
# ------------------------------------------------------------------------------
"""Datasheet figures of rxamp (python3 -m rxamp.figures).

matplotlib is imported only when a figure is drawn, so that the readers can be
tested without it.
"""

import argparse
import concurrent.futures
import csv
import dataclasses
import io
import math
import pathlib
import subprocess
import sys
import textwrap

from rxamp import acbench, compression, measure, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESULTS = ROOT / "results"
OUT = ROOT / "doc" / "figures"
WORK = ROOT / "build" / "figures"
MODEL_CORNERS = ("tt_1v20_27c", "ss_1v08_m20c", "ff_1v32_85c", "ff_1v08_85c")
MODEL_FIELDS = ("temperature_c", "code", "gain_db", "bw_mhz", "peaking_db", "status")
TYPICAL = "tt_1v20_27c"
SHOWN_CODES = (0, 5, 8, 15)
AC_TEMPERATURES = (-20, 27, 85)
CODE_TEMPERATURE = 25

WIDTH_INCHES    = 6.0
HEIGHT_INCHES   = 4.0
DOTS_PER_INCH   = 100
MOST_BYTES      = 60_000
GAIN_TOLERANCE  = 0.01


class FigureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class ModelSweep:
    source: str
    points: dict
    failed: int

    def curve(self, column, code=None, temperature=None):
        """(x, y) of one column against temperature at a code, or against code at a temperature."""
        index = MODEL_FIELDS.index(column) - 2
        if code is not None:
            chosen = sorted((key[0], values[index]) for key, values in self.points.items() if key[1] == code)
        else:
            chosen = sorted((key[1], values[index]) for key, values in self.points.items() if key[0] == temperature)
        if len(chosen) < 2:
            which = f"code {code}" if code is not None else f"{temperature} C"
            raise FigureError(f"{self.source}: fewer than two good points at {which}")
        return [x for x, _ in chosen], [y for _, y in chosen]


@dataclasses.dataclass
class CompressionSweep:
    source: str
    netlist: str
    points: list
    failed: int
    found_mv: float
    reference_db: float


def _rows(path, fields):
    """Comment lines and data rows of a results file whose first line is a comment."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FigureError(f"missing results file {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise FigureError(f"{path}: the first line must say what generated the file")
    comments = [line.lstrip("# ").strip().removesuffix("; do not edit.") for line in lines if line.startswith("#")]
    reader = csv.reader(line for line in lines if line.strip() and not line.startswith("#"))
    if tuple(next(reader, ())) != fields:
        raise FigureError(f"{path}: header must be {','.join(fields)}")
    rows = list(reader)
    if not rows:
        raise FigureError(f"{path}: no rows")
    for number, row in enumerate(rows, start=1):
        if len(row) != len(fields) or not row[-1].strip():
            raise FigureError(f"{path}: row {number} is not {len(fields)} fields with a status: {row}")
    return comments, rows


def _numbers(path, row, count):
    try:
        values = [float(field) for field in row[:count]]
    except ValueError:
        raise FigureError(f"{path}: unreadable row {row}") from None
    if not all(math.isfinite(value) for value in values):
        raise FigureError(f"{path}: non-finite value in {row}")
    return values


def read_model_sweep(path):
    """Points of a model sweep by (temperature, code); rows whose status is not ok are only counted."""
    comments, rows = _rows(path, MODEL_FIELDS)
    points, seen, failed = {}, set(), 0
    for row in rows:
        temperature, code = _numbers(path, row, 2)
        if code != int(code) or not 0 <= code <= 15:
            raise FigureError(f"{path}: code {row[1]} is not one of 0 to 15")
        key = (temperature, int(code))
        if key in seen:
            raise FigureError(f"{path}: {temperature:g} C, code {int(code)} appears twice")
        seen.add(key)
        if row[-1].strip() != "ok":
            failed += 1
            continue
        gain, bandwidth, peaking = _numbers(path, row[2:], 3)
        if bandwidth <= 0 or peaking < 0:
            raise FigureError(f"{path}: impossible bandwidth or peaking in {row}")
        points[key] = (gain, bandwidth, peaking)
    return ModelSweep(comments[0], points, failed)


def read_compression(path):
    """Good points of the amplitude sweep, its failed runs and its 1 dB point, found afresh."""
    comments, rows = _rows(path, compression.FIELDS)
    points, failed = [], 0
    for row in rows:
        if row[-1].strip() != "ok":
            _numbers(path, row, 1)
            failed += 1
            continue
        amplitude, output, gain = _numbers(path, row, 3)
        if amplitude <= 0 or output <= 0:
            raise FigureError(f"{path}: amplitudes must be positive in {row}")
        if abs(20 * math.log10(output / amplitude) - gain) > GAIN_TOLERANCE:
            raise FigureError(f"{path}: gain {gain} dB does not match {output} mV over {amplitude} mV")
        points.append((amplitude, output, gain))
    try:
        found, reference, _ = compression.compression_point([(amplitude, gain) for amplitude, _, gain in points])
    except compression.CompressionError as problem:
        raise FigureError(f"{path}: {problem}") from None
    netlist = next((line.removeprefix("Netlist:").split(";")[0].strip() for line in comments
                    if line.startswith("Netlist:")), "")
    return CompressionSweep(comments[0], netlist, points, failed, found, reference)


def model_sweeps(folder):
    """Every corner's sweep, or the error that names what is missing."""
    return {corner: read_model_sweep(pathlib.Path(folder) / f"model_sweep_{corner}.csv") for corner in MODEL_CORNERS}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def new_figure(count):
    figure, axes = pyplot().subplots(1, count, figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DOTS_PER_INCH)
    return figure, axes


def finish(figure, path, title, note):
    """Title, source note and a size check; a figure over the size bound is an error."""
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(note, 125)), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # A palette of 64 colours keeps the antialiased lines and keeps every figure under the size bound.
    from PIL import Image
    drawn = io.BytesIO()
    figure.savefig(drawn, format="png", dpi=DOTS_PER_INCH)
    pyplot().close(figure)
    Image.open(drawn).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    if size > MOST_BYTES:
        raise FigureError(f"{path} is {size} bytes, more than {MOST_BYTES}")
    return size


def style(axes, xlabel, ylabel):
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7, which="both")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, loc="best")


def plain_log_ticks(axis):
    """Decade labels as plain numbers, with no labels on the minor ticks."""
    import matplotlib.ticker
    axis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(matplotlib.ticker.NullFormatter())


def model_note(sweeps):
    failed = sum(sweep.failed for sweep in sweeps.values())
    total = failed + sum(len(sweep.points) for sweep in sweeps.values())
    return (f"Verilog-A model, long sweeps ({sweeps[TYPICAL].source}). "
            f"{failed} of {total} points failed and are left out.")


# ------------------------------------------------------------------------------
# Transistor figures
# ------------------------------------------------------------------------------

def ac_run(work, header_text, netlist_text, code, temperature):
    folder = pathlib.Path(work) / f"ac_{temperature}c".replace("-", "m")
    response = acbench.run(folder, header_text, netlist_text, code, temperature, trim.SUPPLY_VOLTS)
    frequency, gain = measure.read_columns(folder / "ac.txt", 2)
    return temperature, response, frequency, gain


def frequency_response(path, header, netlist, work, code, jobs):
    header_text, netlist_text = compression.source_files(header, netlist)
    description = compression.describe_netlist(netlist_text)
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        runs = list(pool.map(ac_run, *zip(*[(work, header_text, netlist_text, code, temperature)
                                             for temperature in AC_TEMPERATURES])))
    figure, axes = new_figure(1)
    for temperature, response, frequency, gain in runs:
        axes.semilogx(frequency / 1e6, gain, label=f"{temperature} C, {response.bandwidth_hz / 1e6:.0f} MHz, "
                                             f"{response.gain_db:.2f} dB")
    axes.set_xlim(10, 20e3)
    axes.set_ylim(min(gain.max() for *_, gain in runs) - 30, max(gain.max() for *_, gain in runs) + 3)
    style(axes, "frequency (MHz)", "gain (dB)")
    plain_log_ticks(axes.xaxis)
    return finish(figure, path, f"Frequency response, tt, {trim.SUPPLY_VOLTS} V, code {code}",
                  f"Transistor level, {description}. Small-signal runs of python3 -m rxamp.figures with "
                  f"{acbench.LOAD_FARADS * 1e15:g} fF a side. The legend gives the -3 dB bandwidth and the "
                  f"gain at 100 MHz.")


def compression_figure(path, results):
    sweep = read_compression(pathlib.Path(results) / "compression_tt_1v20_27c.csv")
    amplitude = [point[0] for point in sweep.points]
    output = [point[1] for point in sweep.points]
    linear = [value * 10 ** (sweep.reference_db / 20) for value in amplitude]
    at_point = sweep.found_mv * 10 ** ((sweep.reference_db - compression.COMPRESSION_DB) / 20)
    figure, axes = new_figure(1)
    axes.loglog(amplitude, output, "o-", markersize=3, label="output fundamental")
    axes.loglog(amplitude, linear, "--", linewidth=0.8, label=f"small-signal gain {sweep.reference_db:.2f} dB")
    axes.plot([sweep.found_mv], [at_point], "s", color="red",
              label=f"1 dB point {sweep.found_mv:.1f} mV ({compression.dbm(sweep.found_mv * 1e-3):.1f} dBm)")
    style(axes, "input amplitude (mV peak differential at the source)", "output (mV peak differential)")
    plain_log_ticks(axes.xaxis)
    plain_log_ticks(axes.yaxis)
    failed = f" {sweep.failed} failed runs are left out." if sweep.failed else ""
    return finish(figure, path, "Input 1 dB compression at 100 MHz",
                  f"Transistor level, {sweep.netlist or 'netlist not named'}, {compression.CORNER}. "
                  f"{sweep.source}.{failed}")


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------

def panels(curves, xlabel, ylabels, subtitles=("", "")):
    """Two panels side by side, each with its own labelled curves."""
    figure, axes = new_figure(2)
    for side, ylabel, subtitle, shown in zip(axes, ylabels, subtitles, curves):
        for label, (x, y) in shown.items():
            side.plot(x, y, "o-", markersize=2, label=label)
        side.set_title(subtitle, fontsize=8)
        style(side, xlabel, ylabel)
    return figure, axes


def against_temperature(path, results, column, label, code):
    sweeps = model_sweeps(results)
    curves = ({f"code {shown}": sweeps[TYPICAL].curve(column, code=shown) for shown in SHOWN_CODES},
              {corner: sweep.curve(column, code=code) for corner, sweep in sweeps.items()})
    figure, _ = panels(curves, "temperature (C)", (label, label), (TYPICAL, f"code {code} (trimmed part)"))
    return finish(figure, path, f"{label.split(' (')[0].capitalize()} against temperature", model_note(sweeps))


def against_code(path, results):
    sweeps = model_sweeps(results)
    curves = tuple({corner: sweep.curve(column, temperature=CODE_TEMPERATURE) for corner, sweep in sweeps.items()}
                   for column in ("bw_mhz", "gain_db"))
    figure, axes = panels(curves, "trim code", ("bandwidth (MHz)", "gain (dB)"))
    for side in axes:
        side.set_xticks(range(0, 16, 3))
    return finish(figure, path, f"Bandwidth and gain against trim code at {CODE_TEMPERATURE} C", model_note(sweeps))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet figures of rxamp")
    parser.add_argument("--header", type=pathlib.Path, default=compression.RUN / "header.spice")
    parser.add_argument("--netlist", type=pathlib.Path, default=compression.RUN / "cells.spice")
    parser.add_argument("--results", type=pathlib.Path, default=RESULTS)
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    parser.add_argument("--work", type=pathlib.Path, default=WORK)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", help="names of figures, with commas between them")
    args = parser.parse_args(argv)

    try:
        code = trim.typical_choice().code
    except trim.TrimError as problem:
        print(f"figures: {problem}", file=sys.stderr)
        return 2
    makers = {
        "frequency_response":    lambda path: frequency_response(path, args.header, args.netlist,
                                                                 args.work.resolve(), code, args.jobs),
        "compression":           lambda path: compression_figure(path, args.results),
        "bandwidth_temperature": lambda path: against_temperature(path, args.results, "bw_mhz",
                                                                  "bandwidth (MHz)", code),
        "gain_temperature":      lambda path: against_temperature(path, args.results, "gain_db", "gain (dB)", code),
        "bandwidth_code":        lambda path: against_code(path, args.results),
    }
    names = args.only.split(",") if args.only else list(makers)
    unknown = [name for name in names if name not in makers]
    if unknown:
        print(f"figures: unknown figures {', '.join(unknown)}", file=sys.stderr)
        return 2

    missed = []
    for name in names:
        path = args.out / f"{name}.png"
        try:
            size = makers[name](path)
        except (FigureError, compression.CompressionError, acbench.BenchError, measure.MeasureError,
                subprocess.TimeoutExpired) as problem:
            missed.append(name)
            print(f"{name}: not made: {problem}")
            continue
        print(f"{name}: {path} ({size} bytes)")
    if missed:
        print(f"figures: {len(missed)} of {len(names)} not made: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

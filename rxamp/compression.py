# ------------------------------------------------------------------------------
# compression.py  input 1 dB compression point at typical
# ------------------------------------------------------------------------------
"""Transient amplitude sweep of the whole macro (python3 -m rxamp.compression)."""

import argparse
import concurrent.futures
import csv
import math
import pathlib
import shlex
import sys

from rxamp import acbench, measure, spice, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIM = ("signoff sim signoff/rxamp.toml trimmed --corner tt_1v20_27c --samples 0 "
       "--out build/figures/trimmed")
RUN = ROOT / "build" / "figures" / "trimmed" / "spec" / "trimmed" / "tt_1v20_27c"
WORK = ROOT / "build" / "figures" / "compression"
RESULTS = ROOT / "results" / "compression_tt_1v20_27c.csv"
CELLS = ("gain_core", "bias", "input_coupling", "output_buffer")
FIELDS = ("amplitude_mv", "output_mv", "gain_db", "status")

CORNER          = "tt_1v20_27c"
TEMPERATURE     = 27
SUPPLY          = 1.2
TONE_HZ         = 100e6
FIRST_VOLTS     = 2e-3
STEP_DB         = 1.0
MOST_STEPS      = 48
SETTLE_SECONDS  = 300e-9
WINDOW_PERIODS  = 20
COMPRESSION_DB  = 1.0
SMALL_SIGNAL_DB = 0.1
SETTLED_DB      = 0.05
LOAD_OHMS       = 100


class CompressionError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Compression point
# ------------------------------------------------------------------------------

def compression_point(points, compression_db=COMPRESSION_DB, small_signal_db=SMALL_SIGNAL_DB):
    """Input amplitude where the gain first falls `compression_db` below that of the lowest amplitude.

    `points` holds (amplitude, gain_db) pairs in rising amplitude. The crossing is
    interpolated linearly in gain against the amplitude in dB. The gain may expand
    before it compresses, but the two lowest amplitudes must agree within
    `small_signal_db`, or the first is no small-signal reference. Returns the
    amplitude, in the unit of the input, the reference gain and the largest
    expansion above it before the crossing.
    """
    try:
        pairs = [(float(amplitude), float(gain)) for amplitude, gain in points]
    except (TypeError, ValueError):
        raise CompressionError(f"unreadable amplitude and gain pairs: {points!r}") from None
    if len(pairs) < 2:
        raise CompressionError("a compression point needs two or more amplitudes")
    if not all(math.isfinite(value) for pair in pairs for value in pair):
        raise CompressionError("amplitudes and gains must be finite")
    if any(amplitude <= 0 for amplitude, _ in pairs):
        raise CompressionError("amplitudes must be positive")
    if any(later[0] <= earlier[0] for earlier, later in zip(pairs, pairs[1:])):
        raise CompressionError("amplitudes must rise from row to row")

    reference = pairs[0][1]
    if abs(pairs[1][1] - reference) > small_signal_db:
        raise CompressionError(f"the gains of the two lowest amplitudes differ by {pairs[1][1] - reference:+.2f} dB, "
                               f"so the sweep does not start small-signal")
    level = reference - compression_db
    expansion = 0.0
    for (low_amplitude, low_gain), (high_amplitude, high_gain) in zip(pairs, pairs[1:]):
        expansion = max(expansion, low_gain - reference)
        if high_gain < level:
            share = (low_gain - level) / (low_gain - high_gain)
            low_db, high_db = 20 * math.log10(low_amplitude), 20 * math.log10(high_amplitude)
            return 10 ** ((low_db + share * (high_db - low_db)) / 20), reference, expansion
    if pairs[-1][1] > reference:
        raise CompressionError(f"gain rises to {pairs[-1][1] - reference:+.2f} dB over {reference:.2f} dB "
                               f"at {pairs[-1][0]:g} and never compresses")
    raise CompressionError(f"gain never falls {compression_db} dB below {reference:.2f} dB "
                           f"up to {pairs[-1][0]:g}")


def dbm(amplitude_volts, ohms=LOAD_OHMS):
    """Power of a sine of this peak amplitude into `ohms`, in dBm."""
    if not amplitude_volts > 0:
        raise CompressionError(f"amplitude {amplitude_volts} V is not positive")
    return 10 * math.log10(amplitude_volts ** 2 / (2 * ohms) / 1e-3)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def describe_netlist(text):
    """How the gain core was netlisted; every cell of the macro must be there."""
    lowered = text.lower()
    missing = [cell for cell in CELLS if f".subckt {cell} " not in lowered]
    if missing:
        raise CompressionError(f"the netlist has no subcircuit {', '.join(missing)}")
    if "* gain_core, extracted" in lowered:
        return "extracted gain core (capacitance only), other blocks schematic"
    return "schematic of every block"


def source_files(header, netlist):
    """Both files of the sim run, or an error that says how to make them."""
    for path in (header, netlist):
        if not path.is_file():
            raise CompressionError(f"missing {path}; run {SIM} first (make compression runs it)")
    header_text = header.read_text()
    if header_text.split("\n", 1)[0].strip() != f"* {CORNER}":
        raise CompressionError(f"{header} is not the header of corner {CORNER}")
    return header_text, netlist.read_text()


# ------------------------------------------------------------------------------
# Transient runs
# ------------------------------------------------------------------------------

def amplitude(step):
    return FIRST_VOLTS * 10 ** (step * STEP_DB / 20)


def deck(header, netlist, code, volts):
    stop = SETTLE_SECONDS + (WINDOW_PERIODS + 1) / TONE_HZ
    lines = acbench.macro("rxamp compression", header, netlist, code, TEMPERATURE, SUPPLY)
    lines += [f"vsourcep sp 0 sin(0 {volts / 2:.6e} {TONE_HZ:g})",
              f"vsourcen sn 0 sin(0 {-volts / 2:.6e} {TONE_HZ:g})",
              f"rsourcep sp inp {acbench.SOURCE_OHMS}",
              f"rsourcen sn inn {acbench.SOURCE_OHMS}",
              ".option method=gear reltol=1e-4",
              f".tran 20p {stop:.4e}",
              ".control",
              "set wr_singlescale",
              "save v(outp) v(outn)",
              "run",
              "let vout = v(outp) - v(outn)",
              "wrdata tone.txt vout",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def output_amplitude(folder, header, netlist, code, volts):
    """Differential output fundamental in volts after the settle time."""
    folder = pathlib.Path(folder)
    try:
        spice.run(folder, "tone", deck(header, netlist, code, volts), timeout=1800, outputs=("tone.txt",))
    except spice.SpiceError as error:
        raise acbench.BenchError(str(error)) from None
    time, output = measure.read_columns(folder / "tone.txt", 2)
    return settled_amplitude(time, output)


def settled_amplitude(time, output):
    """Fundamental over the window, whose two halves must agree within SETTLED_DB."""
    middle = SETTLE_SECONDS + WINDOW_PERIODS / 2 / TONE_HZ
    stop = SETTLE_SECONDS + WINDOW_PERIODS / TONE_HZ
    halves = [measure.tone_amplitude(time, output, TONE_HZ, start, end)
              for start, end in ((SETTLE_SECONDS, middle), (middle, stop))]
    if min(halves) <= 0:
        raise measure.MeasureError("no tone at the output")
    drift = 20 * math.log10(halves[1] / halves[0])
    if abs(drift) > SETTLED_DB:
        raise measure.MeasureError(f"not settled: the output moves {drift:+.3f} dB across the window")
    return measure.tone_amplitude(time, output, TONE_HZ, SETTLE_SECONDS, stop)


def run_step(work, header, netlist, code, step):
    """One amplitude's row; a failed run keeps its reason in place of the figures."""
    volts = amplitude(step)
    try:
        output = output_amplitude(work / f"step{step:02d}", header, netlist, code, volts)
    except (acbench.BenchError, measure.MeasureError) as problem:
        return step, volts, None, " ".join(str(problem).split())
    return step, volts, output, "ok"


def sweep(work, header, netlist, code, jobs, pool_type=concurrent.futures.ProcessPoolExecutor, run=run_step):
    """Rising amplitudes, `jobs` at a time, up to one step past the first gain 1 dB down."""
    rows = []
    last = None
    step = 0
    with pool_type(jobs) as pool:
        while step < MOST_STEPS and (last is None or step <= last):
            batch = [index for index in range(step, step + jobs)
                     if index < MOST_STEPS and (last is None or index <= last)]
            arguments = [(work, header, netlist, code, index) for index in batch]
            rows += [row[1:] for row in pool.map(run, *zip(*arguments))]

            # The first amplitude is the small-signal reference, so without it the sweep ends.
            if rows[0][1] is None:
                return rows
            reference = 20 * math.log10(rows[0][1] / rows[0][0])
            for index in batch:
                volts, output, _ = rows[index]
                if last is None and output is not None and 20 * math.log10(output / volts) < reference - COMPRESSION_DB:
                    last = index + 1
            step += len(batch)
    return rows


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def write_results(path, command, netlist_description, code, rows):
    """The sweep as CSV with its closing line; returns the compression point or raises after writing."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    good = [(volts, 20 * math.log10(output / volts)) for volts, output, status in rows if status == "ok"]
    try:
        found, reference, expansion = compression_point(good)
        closing = (f"# Input 1 dB compression point {found * 1e3:.2f} mV peak differential "
                   f"({dbm(found):.2f} dBm into {LOAD_OHMS} ohm differential), "
                   f"small-signal gain {reference:.2f} dB at {FIRST_VOLTS * 1e3:g} mV, "
                   f"expanding by up to {expansion:.2f} dB before it compresses")
        problem = None
    except CompressionError as error:
        found = reference = expansion = None
        closing = f"# No input 1 dB compression point: {error}"
        problem = error
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by python3 -m rxamp.compression ({command}); do not edit.\n")
        handle.write(f"# Netlist: {netlist_description}; {CORNER}, code {code}, {TONE_HZ / 1e6:g} MHz tone "
                     f"through {acbench.SOURCE_OHMS} ohm a side, amplitude peak differential at the source, "
                     f"output fundamental over {WINDOW_PERIODS} periods after "
                     f"{SETTLE_SECONDS * 1e9:g} ns, load {acbench.LOAD_FARADS * 1e15:g} fF a side.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIELDS)
        for volts, output, status in rows:
            if status == "ok":
                writer.writerow([f"{volts * 1e3:.4f}", f"{output * 1e3:.4f}",
                                 f"{20 * math.log10(output / volts):.3f}", status])
            else:
                writer.writerow([f"{volts * 1e3:.4f}", "", "", status])
        handle.write(closing + "\n")
    if problem:
        raise problem
    return found, reference, expansion


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="input 1 dB compression point of rxamp at tt, 1.2 V, 27 C")
    parser.add_argument("--header", type=pathlib.Path, default=RUN / "header.spice")
    parser.add_argument("--netlist", type=pathlib.Path, default=RUN / "cells.spice")
    parser.add_argument("--out", type=pathlib.Path, default=RESULTS)
    parser.add_argument("--work", type=pathlib.Path, default=WORK)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "rxamp.compression", *argv])

    try:
        header_text, netlist_text = source_files(args.header, args.netlist)
        description = describe_netlist(netlist_text)
        code = trim.typical_choice().code
    except (CompressionError, trim.TrimError) as problem:
        print(f"compression: {problem}", file=sys.stderr)
        return 2

    # Sweep
    # The runs include copies, because another sim run empties the folder of the originals.
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "header.spice").write_text(header_text)
    (work / "cells.spice").write_text(netlist_text)
    rows = sweep(work, work / "header.spice", work / "cells.spice", code, args.jobs)
    for volts, output, status in rows:
        figures = f"{output * 1e3:9.3f} mV  {20 * math.log10(output / volts):7.3f} dB" if output else status
        print(f"{volts * 1e3:9.3f} mV  {figures}")

    # Results
    try:
        found, reference, expansion = write_results(args.out, command, description, code, rows)
    except CompressionError as problem:
        print(f"compression: {problem}; rows written to {args.out}", file=sys.stderr)
        return 1
    failed = sum(status != "ok" for _, _, status in rows)
    print(f"input 1 dB compression point {found * 1e3:.2f} mV peak differential, {dbm(found):.2f} dBm, "
          f"small-signal gain {reference:.2f} dB, largest expansion {expansion:.2f} dB, code {code}")
    if failed:
        print(f"compression: {failed} runs failed; their reasons are in {args.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# peaking_spread.py  worst mismatch samples of a bench trimmed run
# ------------------------------------------------------------------------------
"""Print the mismatch samples of each corner of a bench trimmed run, worst peaking first.

Reads every sample folder (CORNER_sample_N) of a run folder of bench trimmed
(build/signoff/rxamp/spec/trimmed after signoff run, or spec/trimmed of a sim):
the trimmed code, the peaking at each held temperature and the peaking figure
that the sample printed. For each corner it prints how many samples it read
and the worst of them, with the sample's number, code and temperature. It
judges nothing: the rows stand in signoff/rxamp.toml.
"""

import argparse
import pathlib
import re
import sys

from rxamp.gain_spread import HELD, TEMPERATURES, SpreadError, number

FIGURE = re.compile(r"^peaking_db = (\S+)$")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")

# The held lines give peaking to 0.01 dB, the figure to 0.001 dB.
ROUNDING_DB = 0.005 + 1e-9


def read_sample(folder):
    """(code, peaking figure, temperature of the worst held peaking) of one sample's folder."""
    log = pathlib.Path(folder) / "command.log"
    if not log.is_file():
        raise SpreadError(f"{log}: missing")
    held, codes, figures = {}, set(), []
    for line in log.read_text().splitlines():
        line = line.strip()
        if line.startswith("held code"):
            match = HELD.match(line)
            if not match:
                raise SpreadError(f"{log}: unparsed line '{line}'")
            temperature = int(match.group(2))
            if temperature in held:
                raise SpreadError(f"{log}: {temperature} C given twice")
            codes.add(int(match.group(1)))
            held[temperature] = number(match.group(5), "peaking", log)
        elif line.startswith("peaking_db"):
            match = FIGURE.match(line)
            if not match:
                raise SpreadError(f"{log}: unparsed line '{line}'")
            figures.append(number(match.group(1), "peaking figure", log))
    missing = [temperature for temperature in TEMPERATURES if temperature not in held]
    if missing:
        raise SpreadError(f"{log}: no held peaking at {', '.join(f'{t} C' for t in missing)}")
    if len(codes) != 1:
        raise SpreadError(f"{log}: held codes {sorted(codes)} differ")
    if len(figures) != 1:
        raise SpreadError(f"{log}: needs one peaking_db line, found {len(figures)}")
    worst_temperature = max(held, key=lambda temperature: (held[temperature], -temperature))
    if abs(figures[0] - held[worst_temperature]) > ROUNDING_DB:
        raise SpreadError(f"{log}: peaking_db {figures[0]} is not the largest held peaking "
                          f"{held[worst_temperature]}")
    return codes.pop(), figures[0], worst_temperature


def read_run(folder):
    """{corner: {sample number: (code, peaking, temperature)}} of every sample folder."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise SpreadError(f"{folder}: missing")
    corners = {}
    for path in sorted(folder.iterdir()):
        match = SAMPLE.match(path.name)
        if path.is_dir() and match:
            corners.setdefault(match.group(1), {})[int(match.group(2))] = read_sample(path)
    if not corners:
        raise SpreadError(f"{folder}: no mismatch sample folders")
    return corners


def worst(samples, count):
    """The `count` samples of highest peaking, as (sample, code, peaking, temperature), lower number first on ties."""
    ordered = sorted(samples.items(), key=lambda item: (-item[1][1], item[0]))
    return [(sample, code, peaking, temperature) for sample, (code, peaking, temperature) in ordered[:count]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst peaking samples of a bench trimmed run")
    parser.add_argument("folder", help="bench trimmed's run folder, one subfolder per corner and sample")
    parser.add_argument("--worst", type=int, default=3, help="samples printed per corner")
    args = parser.parse_args(argv)
    if args.worst < 1:
        print("peaking spread: --worst must be at least 1", file=sys.stderr)
        return 2
    try:
        run = read_run(args.folder)
    except SpreadError as error:
        print(f"peaking spread: {error}", file=sys.stderr)
        return 2
    print("peaking at the trimmed code, worst over -20, 27 and 85 C, of each mismatch sample (dB)")
    for corner, samples in sorted(run.items()):
        listed = ", ".join(f"sample {sample} (code {code}, {temperature} C) {peaking:.3f}"
                           for sample, code, peaking, temperature in worst(samples, args.worst))
        print(f"  {corner:16s} {len(samples):4d} samples, worst: {listed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# gain_spread.py  chain gain over the corners of a bench trimmed run
# ------------------------------------------------------------------------------
"""Print the chain gain of every corner and temperature of a bench trimmed run.

Reads each nominal corner's log and header in a run folder of bench trimmed
(build/signoff/rxamp/spec/trimmed after signoff run, or spec/trimmed of a sim)
and prints the gain at each temperature, the least gain and the spread over
every corner, and the spread over the corners at 1.08 and 1.2 V.
"""

import argparse
import math
import pathlib
import re
import sys

TEMPERATURES = (-20, 27, 85)
LOW_SUPPLIES = (1.08, 1.2)
HELD = re.compile(r"^held code (\d+) at (-?\d+) C: gain (\S+) dB, bandwidth (\S+) MHz, peaking (\S+) dB$")
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.I)


class SpreadError(ValueError):
    pass


def number(text, what, path):
    try:
        value = float(text)
    except ValueError:
        raise SpreadError(f"{path}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SpreadError(f"{path}: {what} is {text}")
    return value


def read_corner(folder):
    """(supply, code, {temperature: gain}) of one corner's folder."""
    folder = pathlib.Path(folder)
    log, header = folder / "command.log", folder / "header.spice"
    for path in (log, header):
        if not path.is_file():
            raise SpreadError(f"{path}: missing")
    supplies = [match.group(1) for line in header.read_text().splitlines() for match in [SUPPLY.match(line)] if match]
    if len(supplies) != 1:
        raise SpreadError(f"{header}: needs one '.param vdd=' line")
    supply = number(supplies[0], "supply", header)
    gains, codes = {}, set()
    for line in log.read_text().splitlines():
        if not line.startswith("held code"):
            continue
        match = HELD.match(line.strip())
        if not match:
            raise SpreadError(f"{log}: unparsed line '{line.strip()}'")
        temperature = int(match.group(2))
        if temperature in gains:
            raise SpreadError(f"{log}: {temperature} C given twice")
        codes.add(int(match.group(1)))
        gains[temperature] = number(match.group(3), "gain", log)
    missing = [temperature for temperature in TEMPERATURES if temperature not in gains]
    if missing:
        raise SpreadError(f"{log}: no held gain at {', '.join(f'{t} C' for t in missing)}")
    if len(codes) != 1:
        raise SpreadError(f"{log}: held codes {sorted(codes)} differ")
    return supply, codes.pop(), gains


def read_run(folder):
    """Every nominal corner of a bench trimmed folder (mismatch samples left out)."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise SpreadError(f"{folder}: missing")
    corners = sorted(path for path in folder.iterdir() if path.is_dir() and "_sample_" not in path.name)
    if not corners:
        raise SpreadError(f"{folder}: no corner folders")
    return {path.name: read_corner(path) for path in corners}


def spread(run, supplies=None):
    """(least, most) as (gain, corner, temperature), over the corners at the given supplies or all."""
    points = [(gain, name, temperature) for name, (supply, _, gains) in run.items()
              if supplies is None or any(abs(supply - wanted) < 1e-6 for wanted in supplies)
              for temperature, gain in gains.items()]
    if not points:
        raise SpreadError("no corner at the asked supplies")
    return min(points), max(points)


def main(argv=None):
    parser = argparse.ArgumentParser(description="chain gain over the corners of a bench trimmed run")
    parser.add_argument("folder", help="bench trimmed's run folder, one subfolder per corner")
    args = parser.parse_args(argv)
    try:
        run = read_run(args.folder)
        every = spread(run)
        low = spread(run, LOW_SUPPLIES)
    except SpreadError as error:
        print(f"gain spread: {error}", file=sys.stderr)
        return 2
    print("chain gain at 100 MHz, each part at its own code (dB)")
    print(f"  {'corner':16s} {'code':>4s} " + " ".join(f"{t:>6d} C" for t in TEMPERATURES))
    for name, (_, code, gains) in run.items():
        print(f"  {name:16s} {code:4d} " + " ".join(f"{gains[t]:8.2f}" for t in TEMPERATURES))
    for label, ((least, least_at, least_t), (most, most_at, most_t)) in (("every corner", every),
                                                                          ("1.08 and 1.2 V", low)):
        print(f"spread over {label}: {most - least:.2f} dB, from {least:.2f} dB ({least_at}, {least_t} C) "
              f"to {most:.2f} dB ({most_at}, {most_t} C)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

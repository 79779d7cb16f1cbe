# ------------------------------------------------------------------------------
# wiring.py  wire loads of the extracted gain core
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/signoff/gain_core/netlists/gain_core.spice"

# net, budget (F); None where the net is reported without a budget
BUDGETS = [
    ("x1p",  15e-15),
    ("x1n",  15e-15),
    ("outp", 15e-15),
    ("outn", 15e-15),
    ("a1p",  10e-15),
    ("a1n",  10e-15),
    ("a2p",  10e-15),
    ("a2n",  10e-15),
    ("g2p",  None),
    ("g2n",  None),
]

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiringError(RuntimeError):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)", text.lower())
    if not match:
        raise WiringError(f"cannot read capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def capacitance(text, cell="gain_core"):
    """Total extracted capacitance on each net of the cell, F.

    A capacitor between two nets counts on both. Devices, floating-node
    resistors and comments are passed over; any other line fails.
    """
    lines = re.sub(r"\n\+", " ", text).splitlines()
    totals, inside, found = {}, False, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] in "xr":
            continue
        if keyword[0] != "c" or len(words) < 4:
            raise WiringError(f"unparsed line in the extracted netlist: {line.strip()}")
        farads = value(words[3])
        for net in {words[1], words[2]}:
            totals[net] = totals.get(net, 0.0) + farads
    if not found:
        raise WiringError(f"no subcircuit {cell} in the extracted netlist")
    if not totals:
        raise WiringError("the extracted netlist holds no capacitance")
    return totals


def report(totals):
    """Lines of the budget table and whether every budget holds."""
    lines, held = ["net     wiring fF  budget fF  status"], True
    for net, budget in BUDGETS:
        if net not in totals:
            raise WiringError(f"net {net} not in the extracted netlist")
        farads = totals[net]
        status = "-" if budget is None else "met" if farads <= budget else "over"
        held = held and status != "over"
        limit = "-" if budget is None else f"{budget * 1e15:.0f}"
        lines.append(f"{net:<7} {farads * 1e15:9.2f}  {limit:>9}  {status}")
    return lines, held


# ------------------------------------------------------------------------------
# Bandwidth of the extracted core against the schematic
# ------------------------------------------------------------------------------

def bandwidth_ratio(folder, sim, code, temperature, supply):
    """Bandwidths of the schematic and of the extracted core at one code, and their ratio."""
    sys.path.insert(0, str(ROOT))
    from rxamp import acbench

    corner = Path(sim)
    header_path, cells_path = corner / "header.spice", corner / "cells.spice"
    for path in (header_path, cells_path):
        if not path.is_file():
            raise WiringError(f"{path} not found; run signoff sim of bench trimmed first")
    header, extracted = header_path.read_text(), cells_path.read_text()
    if "extracted by Magic" not in extracted:
        raise WiringError(f"{cells_path} holds no extracted gain core")
    folder = Path(folder)
    try:
        schematic = acbench.run(folder / "schematic", header, acbench.cell_netlist(), code, temperature, supply)
        drawn = acbench.run(folder / "extracted", header, extracted, code, temperature, supply)
    except acbench.BenchError as problem:
        raise WiringError(str(problem)) from None
    return schematic.bandwidth_hz, drawn.bandwidth_hz, drawn.bandwidth_hz / schematic.bandwidth_hz


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(EXTRACTED), help="extracted netlist written by signoff run")
    parser.add_argument("--sim", help="corner folder of a signoff sim of bench trimmed")
    parser.add_argument("--work", default=str(ROOT / "build/wiring/runs"))
    parser.add_argument("--code", type=int, default=5)
    parser.add_argument("--temperature", type=float, default=27)
    parser.add_argument("--supply", type=float, default=1.2)
    args = parser.parse_args()

    path = Path(args.netlist)
    if not path.is_file():
        raise WiringError(f"{path} not found; run signoff run signoff/gain_core.toml first")
    lines, held = report(capacitance(path.read_text()))
    print(f"wiring capacitance from {path}")
    print("\n".join(lines))

    if args.sim:
        schematic, drawn, ratio = bandwidth_ratio(args.work, args.sim, args.code, args.temperature, args.supply)
        print(f"bandwidth at code {args.code}, {args.temperature:g} C, {args.supply:g} V: "
              f"schematic {schematic / 1e6:.1f} MHz, extracted {drawn / 1e6:.1f} MHz, ratio {ratio:.3f}")
    return 0 if held else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except WiringError as problem:
        print(f"wiring: {problem}", file=sys.stderr)
        sys.exit(2)

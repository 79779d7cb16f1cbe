# ------------------------------------------------------------------------------
# crossings.py  shortest block benches at the range crossings
# ------------------------------------------------------------------------------
"""Run the shortest bench of each block at the crossings of the ranges.

These are the crossings of process, passives, supply and temperature that the
locked corners leave out. At each one the part is trimmed as in production
(27 C, 1.2 V, the crossing's process and passives), then the held code is
measured at the crossing's supply and temperature: the small-signal chain with
each stage's offset, the saturation margin, the bias start-up after a slow ramp
and the loop gain of the level drivers. The cells are the schematics, or the
netlist of a sign-off run (its extracted core) given by --cells. Not part of CI.

    python3 -m rxamp.crossings [--jobs 2] [--cells build/signoff/rxamp/spec/trimmed/tt_1v20_27c/cells.spice]
"""

import argparse
import concurrent.futures
import functools
import os
import pathlib
import re
import shutil
import subprocess
import sys

from rxamp import acbench, headroom, measure, spice, stability, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "crossings"
CELLS = ("bias", "input_coupling", "gain_core", "output_buffer")

# name: process, passives, supply, temperature
CROSSINGS = {
    "ss_wcs_1v32_m20c": ("ss", "wcs", 1.32, -20),
    "ss_wcs_1v32_85c":  ("ss", "wcs", 1.32, 85),
    "ff_bcs_1v08_m20c": ("ff", "bcs", 1.08, -20),
    "ff_bcs_1v08_85c":  ("ff", "bcs", 1.08, 85),
    "ss_bcs_1v08_m20c": ("ss", "bcs", 1.08, -20),
    "ss_bcs_1v08_85c":  ("ss", "bcs", 1.08, 85),
    "ff_wcs_1v32_m20c": ("ff", "wcs", 1.32, -20),
    "ff_wcs_1v32_85c":  ("ff", "wcs", 1.32, 85),
}


class CrossingError(RuntimeError):
    pass


def models(process, passives):
    return "\n".join([f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib res_{passives}",
                      f".lib cornerCAP.lib cap_{passives}", f".lib cornerDIO.lib dio_{process}"]) + "\n"


def prepare(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spice.write_init(folder)


def run_deck(folder, name, header):
    """Run a bench deck as signoff would: parameters, models and cells ahead of its body."""
    prepare(folder)
    body = (ROOT / "benches" / f"{name}.sp").read_text()
    title, _, rest = body.partition("\n")
    rest = rest.replace(".include circuits/rxamp.sp", f".include {ROOT / 'circuits' / 'rxamp.sp'}")
    (folder / f"{name}.sp").write_text(f"{title}\n{header}{rest}")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=1800, env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    failed = [line for line in done.stdout.splitlines() if line.lower().startswith(("error", "fatal"))]
    if done.returncode != 0 or failed:
        raise CrossingError(f"{name} failed in {folder}: {failed[:3] or done.returncode}")
    return done.stdout


def figure(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise CrossingError(f"no {name} printed")
    try:
        return float(found[-1])
    except ValueError:
        raise CrossingError(f"unreadable {name}: {found[-1]}") from None


def run_crossing(name, cells_file=None):
    process, passives, supply, temperature = CROSSINGS[name]
    folder = WORK / name
    if cells_file:
        netlist = pathlib.Path(cells_file).read_text()
        cells = f".include {pathlib.Path(cells_file).resolve()}\n"
    else:
        netlist = acbench.cell_netlist()
        cells = "".join(f".include {ROOT / 'circuits' / f'{cell}.sp'}\n" for cell in CELLS)
    header = models(process, passives)
    result = {}

    # trim at 27 C and 1.2 V, then the held code
    _, choice = acbench.production_trim(folder / "trim", header, netlist)
    held = acbench.run(folder / "held", header, netlist, choice.code, temperature, supply)
    result.update(code=choice.code, qualified=choice.qualified, gain_db=held.gain_db,
                  bw_mhz=held.bandwidth_hz / 1e6, peaking_db=held.peaking_db,
                  r_spread_pct=held.resistance_spread() * 100)

    # decks with the crossing's supply and temperature
    deck_header = f".param vdd={supply}\n.temp {temperature}\n{header}{cells}"
    result["startup_ua"] = figure(run_deck(folder / "startup", "startup", deck_header), "bias_ua")
    run_deck(folder / "stability", "stability", deck_header)
    result["phase_margin_deg"] = stability.judge(folder / "stability")

    definitions = headroom.subcircuits(netlist + acbench.TOP.read_text())
    listed = headroom.devices(definitions)
    (folder / "headroom").mkdir(parents=True, exist_ok=True)
    header_file = folder / "headroom" / "header.spice"
    header_file.write_text(f".param vdd={supply}\n.temp {temperature}\n{header}")
    headroom_cells = folder / "headroom" / "cells.spice"
    headroom_cells.write_text(netlist)
    shutil.copy(folder / "startup" / ".spiceinit", folder / "headroom" / ".spiceinit")
    judged = headroom.judge_code(folder / "headroom", header_file, headroom_cells, listed, choice.code,
                                 headroom.by_nets(definitions))
    result["headroom_mv"] = judged[0][1] * 1e3
    result["headroom_device"] = judged[0][0]
    return name, result


ERRORS = (CrossingError, acbench.BenchError, headroom.HeadroomError, measure.MeasureError,
          stability.StabilityError, trim.TrimError, subprocess.TimeoutExpired)


def try_crossing(name, cells_file=None):
    """One crossing's figures, or the reason that it failed, so one failure loses no other."""
    try:
        return run_crossing(name, cells_file)
    except ERRORS as problem:
        return name, {"failed": str(problem)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="shortest block benches at the range crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", default=",".join(CROSSINGS))
    parser.add_argument("--cells", help="cell netlist of a sign-off run; the schematics without it")
    args = parser.parse_args(argv)
    names = args.only.split(",")
    os.environ["PDK"] = "ihp-sg13g2"
    unknown = [name for name in names if name not in CROSSINGS]
    if unknown:
        raise CrossingError(f"unknown crossings {unknown}")
    if args.cells and not pathlib.Path(args.cells).is_file():
        raise CrossingError(f"no cell netlist {args.cells}")
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(functools.partial(try_crossing, cells_file=args.cells), names))
    columns = ("code", "qualified", "gain_db", "bw_mhz", "peaking_db", "r_spread_pct", "startup_ua",
               "phase_margin_deg", "headroom_mv", "headroom_device")
    lines = ["crossing," + ",".join(columns)]
    for name in names:
        values = results[name]
        if "failed" in values:
            lines.append(f"{name},failed: {values['failed']}")
            continue
        lines.append(name + "," + ",".join(f"{values[key]:.3f}" if isinstance(values[key], float)
                                           else str(values[key]) for key in columns))
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "crossings.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if any("failed" in values for values in results.values()) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as problem:
        print(f"crossings failed: {problem}", file=sys.stderr)
        sys.exit(1)

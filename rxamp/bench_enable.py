# ------------------------------------------------------------------------------
# bench_enable.py  settle time after pd falls
# ------------------------------------------------------------------------------
"""Bench enable: gain settling after power-up and after a short power-down.

Deck enable.sp powers the macro up and releases pd at codes 8, 0 and 15. Deck
enable_pd.sp starts the part enabled from its operating point at the code that
the production trim gives it (27 C and 1.2 V on the corner's process) and holds
pd high for 30 ns, and in a second run for 2 ns. Both decks run at the corner's
supply and temperature. Run by signoff with $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR and $SIGNOFF_VDD set.
"""

import concurrent.futures
import pathlib
import sys

from rxamp import acbench, measure, post, spice, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
POWER_UP = ROOT / "benches" / "enable.sp"
SHORT_POWER_DOWN = ROOT / "benches" / "enable_pd.sp"
TOP_INCLUDE = ".include circuits/rxamp.sp"
TIMEOUT_SECONDS = 3000
COMMON_MODE_LINES = ("gate common mode", "  input", "  stage 2", "  follower")


def deck_text(path, header, netlist, parameters=()):
    """A bench deck with the corner's models and cells, and .param lines ahead of its body."""
    path = pathlib.Path(path)
    if not path.exists():
        raise acbench.BenchError(f"missing deck {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0].startswith((".", "*")):
        raise acbench.BenchError(f"{path}: no title line")
    body = lines[1:]
    if sum(line.strip() == TOP_INCLUDE for line in body) != 1:
        raise acbench.BenchError(f"{path}: expected one line '{TOP_INCLUDE}'")
    body = [f".include {acbench.TOP}" if line.strip() == TOP_INCLUDE else line for line in body]
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".param {name}={value}" for name, value in parameters]
    return "\n".join(head + body) + "\n"


def code_parameters(code):
    if not 0 <= code <= 15:
        raise acbench.BenchError(f"trim code {code} out of range")
    return [(f"code{bit}", (code >> bit) & 1) for bit in (3, 2, 1, 0)]


def main():
    header_text, netlist_text, folder, _ = acbench.signoff_inputs("enable")

    # Production trim
    centre, choice = acbench.production_trim(folder / "trim", header_text, netlist_text)
    print(f"trim: {centre.bandwidth_hz / 1e6:.1f} MHz and {centre.supply_ma:.4f} mA at code {trim.CENTRE_CODE}; "
          f"{choice.message}")

    # Both decks at once, each in its own folder
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(header_text)
    netlist.write_text(netlist_text)
    power_up, short = folder / "power_up", folder / "short"
    runs = ((power_up, POWER_UP, (), tuple(f"tone_code{code}.txt" for code in post.ENABLE_CODES)),
            (short, SHORT_POWER_DOWN, code_parameters(choice.code), tuple(name for _, name in post.SHORT_POWER_DOWNS)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        started = [pool.submit(spice.run, run_folder, "enable", deck_text(path, header, netlist, parameters),
                               timeout=TIMEOUT_SECONDS, outputs=outputs)
                   for run_folder, path, parameters, outputs in runs]
        try:
            printed = [run.result() for run in started]
        except spice.SpiceError as error:
            raise acbench.BenchError(str(error)) from None
    for line in printed[0].splitlines():
        if line.startswith(COMMON_MODE_LINES):
            print(line)

    post.enable_figures(power_up, short, choice.code)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (acbench.BenchError, measure.MeasureError, trim.TrimError) as problem:
        print(f"bench enable failed: {problem}", file=sys.stderr)
        sys.exit(1)

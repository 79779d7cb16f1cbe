# ------------------------------------------------------------------------------
# stability.py  phase margin from double-injection runs
# ------------------------------------------------------------------------------
"""Loop gain of each driver loop from a voltage and a current injection.

The deck breaks each loop between a driving node x and a loaded node y with a
series source (V(y) - V(x) = 1 in the voltage run) and a shunt current into y
(1 A in the current run). Each run writes frequency, V(x), V(y) and the current
through the series source, as real and imaginary columns.
"""

import os
import pathlib
import sys

import numpy as np

from rxamp import measure

# Each loop's runs, by the state the deck sets for them. The gain holds are
# broken at their bleed gates outside the settle window, where they act.
WINDOW = {"closed": "window closed", "open": "window open"}
CODES = {"code0": "code 0", "code15": "code 15"}
LOOPS = {"cm": ("vcm driver", WINDOW),
         "cb": ("vcmb driver", WINDOW),
         "h1": ("stage 1 gain hold", CODES),
         "h2": ("stage 2 gain hold", CODES)}


class StabilityError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def read_run(path):
    """Frequency and the complex V(x), V(y) and series current of one run."""
    columns = measure.read_columns(path, 7)
    frequency = columns[0]
    x, y, current = (columns[index] + 1j * columns[index + 1] for index in (1, 3, 5))
    return frequency, x, y, current


def loop_gain(voltage_run, current_run):
    """Middlebrook's combination T = (Tv Ti - 1) / (Tv + Ti + 2).

    Tv = -V(x)/V(y) from the voltage run. Ti is the current into the loop at x
    over the current into the load at y, from the current run.
    """
    frequency, x, y, _ = voltage_run
    other, _, _, current = current_run
    if frequency.shape != other.shape or not np.allclose(frequency, other, rtol=1e-9):
        raise StabilityError("voltage and current runs have different frequencies")
    if np.any(y == 0) or np.any(1 - current == 0):
        raise StabilityError("a run has no response at the loaded node")
    voltage_ratio = -x / y
    current_ratio = current / (1 - current)
    return frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Least phase margin over every downward unity crossing, with its frequency."""
    magnitude = np.abs(gain)
    if gain[0].real <= 1 or abs(gain[0].imag) > gain[0].real:
        raise StabilityError(f"loop gain at {frequency[0]:.3g} Hz is {gain[0]:.3g}: "
                             "not a negative feedback loop with gain above one")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossings.size == 0:
        raise StabilityError("loop gain never falls through one within the sweep")
    if magnitude[-1] >= 1:
        raise StabilityError("loop gain is above one at the end of the sweep")
    margins = []
    for index in crossings:
        decibels = 20 * np.log10(magnitude[index:index + 2])
        share = decibels[0] / (decibels[0] - decibels[1])
        logf = np.log10(frequency[index:index + 2])
        unity = 10 ** (logf[0] + share * (logf[1] - logf[0]))
        margins.append((180 + phase[index] + share * (phase[index + 1] - phase[index]), unity))
    return min(margins)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def judge(folder, loops=LOOPS):
    """Phase margin of every loop and state in `folder`; the least is the figure."""
    folder = pathlib.Path(folder)
    results = []
    for loop, (loop_name, states) in loops.items():
        for state, state_name in states.items():
            runs = [read_run(folder / f"loop_{loop}_{state}_{kind}.txt") for kind in ("voltage", "current")]
            frequency, gain = loop_gain(*runs)
            margin, unity = phase_margin(frequency, gain)
            low = 20 * np.log10(abs(gain[0]))
            results.append((margin, f"{loop_name}, {state_name}"))
            print(f"{loop_name}, {state_name}: {low:.1f} dB at {frequency[0]:.0f} Hz, "
                  f"unity at {unity / 1e6:.1f} MHz, phase margin {margin:.1f} deg")
    margin, name = min(results)
    print(f"least margin: {name}")
    print(f"phase_margin_deg = {margin:.2f}")
    return margin


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise StabilityError("$SIGNOFF_DIR is not set")
    judge(folder)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StabilityError, measure.MeasureError) as problem:
        print(f"post stability failed: {problem}", file=sys.stderr)
        sys.exit(1)

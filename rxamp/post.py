# ------------------------------------------------------------------------------
# post.py  figures from transient benches
# ------------------------------------------------------------------------------
"""Figures from what the transient and noise decks write."""

import os
import pathlib
import sys

from rxamp import measure

TONE_HZ = 100e6
TONE_VOLTS = 2e-3
ENABLE_SECONDS = 50e-9
ENABLE_CODES = (8, 0, 15)
SHORT_POWER_DOWNS = ((30, "tone_pd30.txt"), (2, "tone_pd2.txt"))
RUNNING_SECONDS = 10e-9
RUNNING_WINDOW_DB = 1.0


def folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise measure.MeasureError("$SIGNOFF_DIR is not set")
    return pathlib.Path(value)


def function():
    time, output = measure.read_columns(folder() / "tone.txt", 2)
    gain = measure.tone_gain_db(time, output, TONE_HZ, 400e-9, 600e-9, TONE_VOLTS)
    print(f"gain_db = {gain:.3f}")


def enable_figures(power_up, short, code):
    """Settle time of each enable case; the figure is the slowest.

    The power-up tones are read from folder `power_up` and the short
    power-down tones from folder `short`.

    Each short power-down case must show the running part's gain in the period
    before pd rises, or its operating point was not the running one.
    """
    settles = {}
    for start in ENABLE_CODES:
        time, output = measure.read_columns(pathlib.Path(power_up) / f"tone_code{start}.txt", 2)
        settles[start], final = measure.settle_time(time, output, TONE_HZ, ENABLE_SECONDS, TONE_VOLTS)
        print(f"code {start} from power-up: settled in {settles[start] * 1e9:.2f} ns to {final:.2f} dB")

    for length, name in SHORT_POWER_DOWNS:
        time, output = measure.read_columns(pathlib.Path(short) / name, 2)
        settle, final = measure.settle_time(time, output, TONE_HZ, ENABLE_SECONDS, TONE_VOLTS)
        before = float(measure.sliding_gains(time, output, TONE_HZ, [RUNNING_SECONDS], TONE_VOLTS)[0])
        if abs(before - final) > RUNNING_WINDOW_DB:
            raise measure.MeasureError(f"{name}: gain {before:.2f} dB before the power-down against {final:.2f} dB "
                                       f"after it: the part was not running")
        settles[name] = settle
        print(f"code {code} after {length} ns of power-down: settled in {settle * 1e9:.2f} ns "
              f"to {final:.2f} dB ({before:.2f} dB before)")
    print(f"settle_ns = {max(settles.values()) * 1e9:.2f}")


def noise():
    """Input-referred contributions by device, largest first."""
    spectra, devices = {}, {}
    for line in (folder() / "contributions.txt").read_text().splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            number = float(value.split()[0])
        except (ValueError, IndexError):
            raise measure.MeasureError(f"unreadable noise line: {line.strip()}") from None
        name = name.strip()
        if name in ("onoise_spectrum", "inoise_spectrum"):
            spectra[name] = number
        elif name.startswith("onoise_"):
            devices[name.removeprefix("onoise_")] = number
    if set(spectra) != {"onoise_spectrum", "inoise_spectrum"} or spectra["inoise_spectrum"] <= 0 or not devices:
        raise measure.MeasureError("noise spectra or contributions missing")
    # a device's total stands beside its parts, which carry its name and a suffix
    parts = {name for name in devices for total in devices if name != total and name.startswith(total + "_")}
    devices = {name: value for name, value in devices.items() if name not in parts}
    gain = spectra["onoise_spectrum"] / spectra["inoise_spectrum"]
    total = spectra["inoise_spectrum"] * 1e9
    print(f"input-referred contributions at 100 MHz (nV/rtHz; total {total:.2f}):")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:20]:
        print(f"  {name:50s} {value / gain * 1e9:6.2f}")


FIGURES = {"function": function, "noise": noise}


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        print(f"usage: python3 -m rxamp.post {{{'|'.join(FIGURES)}}}", file=sys.stderr)
        sys.exit(2)
    try:
        FIGURES[sys.argv[1]]()
    except measure.MeasureError as problem:
        print(f"post {sys.argv[1]} failed: {problem}", file=sys.stderr)
        sys.exit(1)

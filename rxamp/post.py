# ------------------------------------------------------------------------------
# post.py  figures from transient benches
# ------------------------------------------------------------------------------
"""Read what a transient deck wrote in $SIGNOFF_DIR and print its figures."""

import os
import pathlib
import sys

from rxamp import measure

TONE_HZ = 100e6
TONE_VOLTS = 2e-3
ENABLE_SECONDS = 50e-9
ENABLE_CODES = (8, 0, 15)


def folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise measure.MeasureError("$SIGNOFF_DIR is not set")
    return pathlib.Path(value)


def function():
    time, output = measure.read_columns(folder() / "tone.txt", 2)
    gain = measure.tone_gain_db(time, output, TONE_HZ, 400e-9, 600e-9, TONE_VOLTS)
    print(f"gain_db = {gain:.3f}")


def enable():
    """Settle time at each code that the deck ran; the figure is the slowest."""
    settles = {}
    for code in ENABLE_CODES:
        time, output = measure.read_columns(folder() / f"tone_code{code}.txt", 2)
        settles[code], final = measure.settle_time(time, output, TONE_HZ, ENABLE_SECONDS, TONE_VOLTS)
        print(f"code {code}: settled in {settles[code] * 1e9:.2f} ns to {final:.2f} dB")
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


FIGURES = {"function": function, "enable": enable, "noise": noise}


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        print(f"usage: python3 -m rxamp.post {{{'|'.join(FIGURES)}}}", file=sys.stderr)
        sys.exit(2)
    try:
        FIGURES[sys.argv[1]]()
    except measure.MeasureError as problem:
        print(f"post {sys.argv[1]} failed: {problem}", file=sys.stderr)
        sys.exit(1)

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
    time, output = measure.read_columns(folder() / "tone.txt", 2)
    settle, final = measure.settle_time(time, output, TONE_HZ, ENABLE_SECONDS, TONE_VOLTS)
    print(f"final gain {final:.2f} dB")
    print(f"settle_ns = {settle * 1e9:.2f}")


ENABLE_SECONDS = 50e-9
FIGURES = {"function": function, "enable": enable}


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        print(f"usage: python3 -m rxamp.post {{{'|'.join(FIGURES)}}}", file=sys.stderr)
        sys.exit(2)
    try:
        FIGURES[sys.argv[1]]()
    except measure.MeasureError as problem:
        print(f"post {sys.argv[1]} failed: {problem}", file=sys.stderr)
        sys.exit(1)

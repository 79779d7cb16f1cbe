# ------------------------------------------------------------------------------
# trim.py  production trim of the bandwidth
# ------------------------------------------------------------------------------
"""Pick the trim code at 27 C and 1.2 V from one bandwidth measured at code 8.

A higher code gives more I_R, a lower Mr resistance, less peaking and less
bandwidth. The committed table gives, per code, the bandwidth relative to code 8
at 27 C and the peaking at -20 C, both from the typical corner.
"""

import argparse
import csv
import dataclasses
import math
import pathlib
import sys

CODES = range(16)
CENTRE_CODE = 8
TARGET_HZ = 1.05e9
PEAKING_BOUND_DB = 1.0
TABLE = pathlib.Path(__file__).resolve().parent / "trim_table.csv"
FIELDS = ("code", "bw_ratio", "peaking_cold_db")


class TrimError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Choice:
    code: int
    predicted_hz: float
    predicted_peaking_db: float
    qualified: bool
    message: str


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def load_table(path=TABLE):
    """Read the per-code table; rows may come in any order, every code exactly once."""
    path = pathlib.Path(path)
    if not path.exists():
        raise TrimError(f"missing trim table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != FIELDS:
        raise TrimError(f"{path}: header must be {','.join(FIELDS)}")
    table = {}
    for row in reader:
        try:
            code = int(row["code"])
            ratio = float(row["bw_ratio"])
            peaking = float(row["peaking_cold_db"])
        except (TypeError, ValueError):
            raise TrimError(f"{path}: unreadable row {row}") from None
        if code not in CODES or code in table:
            raise TrimError(f"{path}: code {code} out of range or repeated")
        if not (math.isfinite(ratio) and ratio > 0 and math.isfinite(peaking) and peaking >= 0):
            raise TrimError(f"{path}: code {code} has an impossible entry")
        table[code] = (ratio, peaking)
    if set(table) != set(CODES):
        raise TrimError(f"{path}: codes {sorted(set(CODES) - set(table))} missing")
    if abs(table[CENTRE_CODE][0] - 1.0) > 1e-3:
        raise TrimError(f"{path}: code {CENTRE_CODE} must have a bandwidth ratio of 1")
    return table


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def choose(measured_hz, table, target_hz=TARGET_HZ, peaking_bound_db=PEAKING_BOUND_DB):
    """Highest code that meets the target within the cold peaking bound.

    When no code qualifies, the code with the most bandwidth within the peaking
    bound is returned, or the code with the least peaking if none is within it,
    and the choice says so.
    """
    if not (isinstance(measured_hz, (int, float)) and math.isfinite(measured_hz) and measured_hz > 0):
        raise TrimError(f"measured bandwidth must be a positive number, not {measured_hz!r}")
    predicted = {code: measured_hz * ratio for code, (ratio, _) in table.items()}
    bounded = [code for code, (_, peaking) in table.items() if peaking <= peaking_bound_db]
    qualified = [code for code in bounded if predicted[code] >= target_hz]
    if qualified:
        code = max(qualified)
        message = f"code {code} meets {target_hz / 1e6:.0f} MHz within {peaking_bound_db} dB of cold peaking"
        return Choice(code, predicted[code], table[code][1], True, message)
    if bounded:
        code = max(bounded, key=lambda candidate: (predicted[candidate], -candidate))
        message = (f"no code qualifies: the best within the peaking bound is code {code}, "
                   f"predicted {predicted[code] / 1e6:.0f} MHz against {target_hz / 1e6:.0f} MHz")
    else:
        code = min(table, key=lambda candidate: (table[candidate][1], -candidate))
        message = (f"no code qualifies: no code is within {peaking_bound_db} dB of cold peaking, "
                   f"code {code} has the least ({table[code][1]:.2f} dB)")
    return Choice(code, predicted[code], table[code][1], False, message)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="trim code from the bandwidth measured at code 8, 27 C, 1.2 V")
    parser.add_argument("bandwidth_hz", type=float, help="-3 dB bandwidth measured at code 8")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--target", type=float, default=TARGET_HZ)
    args = parser.parse_args(argv)
    try:
        choice = choose(args.bandwidth_hz, load_table(args.table), args.target)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(f"code {choice.code}  predicted {choice.predicted_hz / 1e6:.0f} MHz  "
          f"cold peaking {choice.predicted_peaking_db:.2f} dB  ({choice.message})")
    return 0 if choice.qualified else 1


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# trim.py  production trim of the bandwidth
# ------------------------------------------------------------------------------
"""Pick the trim code at 27 C and 1.2 V from one bandwidth measured at code 8.

The code scales the core's currents and I_R together, so a higher code gives
more current and more bandwidth at nearly the same gain and peaking. The
committed table gives, per code, the bandwidth relative to code 8 at 27 C, the
peaking at -20 C and the supply current at 27 C, all at the typical corner.
The supply current is reported with the choice but does not bound it: the
table holds the typical part, a slow part draws less at the same code, and the
power row is judged on the typical part at its own code.
"""

import argparse
import csv
import dataclasses
import math
import pathlib
import re
import sys

CODES = range(16)
CENTRE_CODE = 8

# The target at 27 C and 1.2 V covers the 900 MHz row from -20 to 85 C at
# 1.08 V. The held code drifts 0.4 to 1.4 % over temperature, a part loses 4 to
# 5 % from 1.2 to 1.08 V, and the table reads 1 to 2 % off the transistors.
# About 7 % in all, so 900 MHz / 0.93.
TARGET_HZ = 0.97e9

PEAKING_BOUND_DB = 1.0
SUPPLY_VOLTS = 1.2
TEMPERATURE_C = 27
TABLE = pathlib.Path(__file__).resolve().parent / "trim_table.csv"
FIELDS = ("code", "bw_ratio", "peaking_cold_db", "supply_ma")
CENTRE_PATTERN = re.compile(r"code 8 bandwidth ([0-9.]+) MHz")


class TrimError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Entry:
    bw_ratio: float
    peaking_cold_db: float
    supply_ma: float


@dataclasses.dataclass(frozen=True)
class Choice:
    code: int
    predicted_hz: float
    predicted_peaking_db: float
    supply_ma: float
    qualified: bool
    message: str


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def _read(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise TrimError(f"missing trim table {path}")
    return path, path.read_text().splitlines()


def load_table(path=TABLE):
    """Read the per-code table; rows may come in any order, every code exactly once."""
    path, lines = _read(path)
    reader = csv.DictReader([line for line in lines if line.strip() and not line.startswith("#")])
    if tuple(reader.fieldnames or ()) != FIELDS:
        raise TrimError(f"{path}: header must be {','.join(FIELDS)}")
    table = {}
    for row in reader:
        try:
            code = int(row["code"])
            entry = Entry(float(row["bw_ratio"]), float(row["peaking_cold_db"]), float(row["supply_ma"]))
        except (TypeError, ValueError):
            raise TrimError(f"{path}: unreadable row {row}") from None
        if code not in CODES or code in table:
            raise TrimError(f"{path}: code {code} out of range or repeated")
        values = (entry.bw_ratio, entry.peaking_cold_db, entry.supply_ma)
        if not all(math.isfinite(value) for value in values) or entry.bw_ratio <= 0 \
                or entry.peaking_cold_db < 0 or entry.supply_ma <= 0:
            raise TrimError(f"{path}: code {code} has an impossible entry")
        table[code] = entry
    if set(table) != set(CODES):
        raise TrimError(f"{path}: codes {sorted(set(CODES) - set(table))} missing")
    if abs(table[CENTRE_CODE].bw_ratio - 1.0) > 1e-3:
        raise TrimError(f"{path}: code {CENTRE_CODE} must have a bandwidth ratio of 1")
    return table


def centre_bandwidth(path=TABLE):
    """Code 8 bandwidth of the typical part, from the table's comment line."""
    path, lines = _read(path)
    found = [float(match.group(1)) for line in lines if line.startswith("#")
             for match in [CENTRE_PATTERN.search(line)] if match]
    if len(found) != 1 or not math.isfinite(found[0]) or found[0] <= 0:
        raise TrimError(f"{path}: needs one comment line with 'code 8 bandwidth N MHz'")
    return found[0] * 1e6


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def choose(measured_hz, table, target_hz=TARGET_HZ, peaking_bound_db=PEAKING_BOUND_DB):
    """Lowest code that meets the target within the cold peaking bound.

    The lowest such code also draws the least power. When no code qualifies,
    the code with the most bandwidth within the bound is returned, or else the
    least-peaked code, and the choice says so.
    """
    if isinstance(measured_hz, bool) or not isinstance(measured_hz, (int, float)) \
            or not math.isfinite(measured_hz) or measured_hz <= 0:
        raise TrimError(f"measured bandwidth must be a positive number, not {measured_hz!r}")
    predicted = {code: measured_hz * entry.bw_ratio for code, entry in table.items()}
    bounded = [code for code, entry in table.items() if entry.peaking_cold_db <= peaking_bound_db]
    qualified = [code for code in bounded if predicted[code] >= target_hz]
    bounds = f"{peaking_bound_db} dB of cold peaking"

    def result(code, ok, message):
        entry = table[code]
        return Choice(code, predicted[code], entry.peaking_cold_db, entry.supply_ma, ok, message)

    if qualified:
        code = min(qualified)
        return result(code, True, f"code {code} meets {target_hz / 1e6:.0f} MHz within {bounds}")
    if bounded:
        code = max(bounded, key=lambda candidate: (predicted[candidate], -candidate))
        return result(code, False, f"no code qualifies: the best within {bounds} is code {code}, "
                                   f"predicted {predicted[code] / 1e6:.0f} MHz against {target_hz / 1e6:.0f} MHz")
    code = min(table, key=lambda candidate: (table[candidate].peaking_cold_db, candidate))
    return result(code, False, f"no code qualifies: no code is within {peaking_bound_db} dB of cold "
                               f"peaking, code {code} has the least ({table[code].peaking_cold_db:.2f} dB)")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="trim code from the bandwidth measured at code 8, 27 C, 1.2 V")
    parser.add_argument("bandwidth_hz", nargs="?", type=float,
                        help="-3 dB bandwidth measured at code 8; without it, the typical part of the table")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--target", type=float, default=TARGET_HZ)
    args = parser.parse_args(argv)
    try:
        measured = args.bandwidth_hz if args.bandwidth_hz is not None else centre_bandwidth(args.table)
        choice = choose(measured, load_table(args.table), args.target)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(f"code {choice.code}  predicted {choice.predicted_hz / 1e6:.0f} MHz  "
          f"cold peaking {choice.predicted_peaking_db:.2f} dB  supply {choice.supply_ma:.3f} mA  "
          f"({choice.message})")
    return 0 if choice.qualified else 1


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# trim.py  production trim of the bandwidth
# ------------------------------------------------------------------------------
"""Pick the trim code at 27 C and 1.2 V from one bandwidth measured at code 8.

The code scales the core's currents and I_R together, so a higher code gives
more current and more bandwidth at nearly the same gain and peaking. The
committed table gives, per code, the bandwidth relative to code 8 at 27 C, the
peaking at -20 C and the supply current at 27 C, all at the typical corner.

The enabled power is judged on the typical part, so a code is allowed when the
typical part would draw no more than the power bound at it. A part that draws
less than the typical part may also take the codes that its own draw allows,
which is its supply current at code 8 (read in the same set-up as the
bandwidth) scaled by the table. A slow part, which needs the higher code, then
gets it, and a fast part is never held below the typical part's codes.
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

# Target over the specification's 900 MHz: a held bandwidth fell to 0.926 of
# the predicted one at worst (drift, supply and table error, datasheet,
# section 12)
TARGET_HZ = 0.975e9
ROW_HZ = 0.9e9              # the bandwidth row
PEAKING_BOUND_DB = 1.0
POWER_BOUND_W = 1.9e-3
SUPPLY_VOLTS = 1.2
TEMPERATURE_C = 27
TABLE = pathlib.Path(__file__).resolve().parent / "trim_table.csv"
FIELDS = ("code", "bw_ratio", "peaking_cold_db", "supply_ma")
CENTRE_PATTERN = re.compile(r"code 8 bandwidth ([0-9.]+) MHz")
SUPPLY_PATTERN = re.compile(r"code 8 supply ([0-9.]+) mA")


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
    part_supply_ma: float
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


def _comment_value(path, pattern, text):
    path, lines = _read(path)
    found = [float(match.group(1)) for line in lines if line.startswith("#")
             for match in [pattern.search(line)] if match]
    if len(found) != 1 or not math.isfinite(found[0]) or found[0] <= 0:
        raise TrimError(f"{path}: needs one comment line with '{text}'")
    return found[0]


def centre_bandwidth(path=TABLE):
    """Code 8 bandwidth of the typical part, from the table's comment line."""
    return _comment_value(path, CENTRE_PATTERN, "code 8 bandwidth N MHz") * 1e6


def centre_supply(path=TABLE):
    """Code 8 supply current of the typical part in mA, from the table's comment line."""
    return _comment_value(path, SUPPLY_PATTERN, "code 8 supply N mA")


def typical_choice(path=TABLE):
    """The code that the table's typical part gets, from its recorded bandwidth and supply current."""
    return choose(centre_bandwidth(path), load_table(path), supply_ma=centre_supply(path))


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def choose(measured_hz, table, target_hz=None, peaking_bound_db=PEAKING_BOUND_DB,
           power_bound_w=POWER_BOUND_W, supply_ma=None):
    """Lowest code that meets the target within the cold peaking and power bounds.

    supply_ma is the part's own supply current at code 8; without it the part
    draws the table's currents. When every code within both bounds is
    predicted below the bandwidth row, the power bound is dropped. The lowest
    qualifying code also draws the least power. When no code qualifies, the
    code with the most bandwidth within the bounds is returned, or among the
    codes within the power bound the least-peaked one, or else the code of
    least supply current, and the choice says so.
    """
    target_hz = TARGET_HZ if target_hz is None else target_hz
    if not _positive(measured_hz):
        raise TrimError(f"measured bandwidth must be a positive number, not {measured_hz!r}")
    if supply_ma is not None and not _positive(supply_ma):
        raise TrimError(f"measured supply current must be a positive number, not {supply_ma!r}")
    scale = 1.0 if supply_ma is None else supply_ma / table[CENTRE_CODE].supply_ma
    predicted = {code: measured_hz * entry.bw_ratio for code, entry in table.items()}
    powered = [code for code, entry in table.items()
               if min(1.0, scale) * entry.supply_ma * 1e-3 * SUPPLY_VOLTS <= power_bound_w]
    bounded = [code for code in powered if table[code].peaking_cold_db <= peaking_bound_db]
    bounds = f"{peaking_bound_db} dB of cold peaking and {power_bound_w * 1e3:.2f} mW of power"

    # the power row judges the typical part only
    if bounded and max(predicted[code] for code in bounded) < ROW_HZ:
        bounded = [code for code in table if table[code].peaking_cold_db <= peaking_bound_db]
        bounds = (f"{peaking_bound_db} dB of cold peaking (the {power_bound_w * 1e3:.2f} mW bound gives way, "
                  f"because within it the part is predicted below {ROW_HZ / 1e6:.0f} MHz)")
    qualified = [code for code in bounded if predicted[code] >= target_hz]

    def result(code, ok, message):
        entry = table[code]
        return Choice(code, predicted[code], entry.peaking_cold_db, entry.supply_ma, entry.supply_ma * scale,
                      ok, message)

    if qualified:
        code = min(qualified)
        return result(code, True, f"code {code} meets {target_hz / 1e6:.0f} MHz within {bounds}")
    if bounded:
        code = max(bounded, key=lambda candidate: (predicted[candidate], -candidate))
        return result(code, False, f"no code qualifies: the best within {bounds} is code {code}, "
                                   f"predicted {predicted[code] / 1e6:.0f} MHz against {target_hz / 1e6:.0f} MHz")
    if powered:
        code = min(powered, key=lambda candidate: (table[candidate].peaking_cold_db, candidate))
        return result(code, False, f"no code qualifies: no code within the power bound is within "
                                   f"{peaking_bound_db} dB of cold peaking, code {code} has the least "
                                   f"({table[code].peaking_cold_db:.2f} dB)")
    code = min(table, key=lambda candidate: (table[candidate].supply_ma, candidate))
    return result(code, False, f"no code qualifies: every code exceeds {power_bound_w * 1e3:.2f} mW of power, "
                               f"code {code} draws the least")


def _positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="trim code from the bandwidth measured at code 8, 27 C, 1.2 V")
    parser.add_argument("bandwidth_hz", nargs="?", type=float,
                        help="-3 dB bandwidth measured at code 8; without it, the table's typical part")
    parser.add_argument("--supply-ma", type=float,
                        help="supply current measured at code 8 in mA; without it, the table's")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--target", type=float)
    args = parser.parse_args(argv)
    try:
        if args.bandwidth_hz is None:
            choice = typical_choice(args.table)
        else:
            choice = choose(args.bandwidth_hz, load_table(args.table), args.target, supply_ma=args.supply_ma)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(f"code {choice.code}  predicted {choice.predicted_hz / 1e6:.0f} MHz  "
          f"cold peaking {choice.predicted_peaking_db:.2f} dB  supply {choice.part_supply_ma:.3f} mA  "
          f"({choice.message})")
    return 0 if choice.qualified else 1


if __name__ == "__main__":
    sys.exit(main())

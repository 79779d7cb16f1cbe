# ------------------------------------------------------------------------------
# bench_trimmed.py  trim at 27 C, then hold the code
# ------------------------------------------------------------------------------
"""Bench trimmed: the production trim on the simulated part, then its figures.

The part is trimmed at 27 C and 1.2 V on the corner's process and mismatch, as on
the tester. The code is held and the part is measured at the corner's supply at
-20, 27 and 85 C. Run by signoff with $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR and $SIGNOFF_VDD set.
"""

import math
import sys

from rxamp import acbench, measure, trim

TEMPERATURES = (-20, 27, 85)


def main():
    header, netlist, folder, supply = acbench.signoff_inputs("trimmed")

    # Production trim
    centre, choice = acbench.production_trim(folder / "trim", header, netlist)
    print(f"trim: {centre.bandwidth_hz / 1e6:.1f} MHz and {centre.supply_ma:.4f} mA at code {trim.CENTRE_CODE}; "
          f"{choice.message}")
    print(f"trim: code {choice.code} {'qualified' if choice.qualified else 'did not qualify'}, "
          f"supply {choice.part_supply_ma:.3f} mA at 27 C and 1.2 V from the table and the part's own draw")

    # Held code over temperature
    results = {}
    for temperature in TEMPERATURES:
        results[temperature] = acbench.run(folder / f"held_{temperature}", header, netlist,
                                           choice.code, temperature, supply)
        response = results[temperature]
        print(f"held code {choice.code} at {temperature} C: gain {response.gain_db:.2f} dB, "
              f"bandwidth {response.bandwidth_hz / 1e6:.1f} MHz, peaking {response.peaking_db:.2f} dB")
        for stage, (output, plus, minus) in response.levels.items():
            print(f"  {stage}: output level {output * 1e3:.1f} mV, Mr {plus / 1e3:.2f} and {minus / 1e3:.2f} kohm, "
                  f"ln R spread {abs(math.log(plus / minus)) * 100:.1f} %")

    # Figures
    drift = measure.drift_percent({temperature: result.bandwidth_hz for temperature, result in results.items()})
    print(f"gain_db = {min(result.gain_db for result in results.values()):.3f}")
    print(f"bw_mhz = {min(result.bandwidth_hz for result in results.values()) / 1e6:.2f}")
    print(f"bw_drift_pct = {drift:.3f}")
    print(f"peaking_db = {max(result.peaking_db for result in results.values()):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (acbench.BenchError, measure.MeasureError, trim.TrimError) as problem:
        print(f"bench trimmed failed: {problem}", file=sys.stderr)
        sys.exit(1)

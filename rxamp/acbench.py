# ------------------------------------------------------------------------------
# acbench.py  small-signal runs of the whole macro
# ------------------------------------------------------------------------------
"""Write and run one ngspice .ac deck of rxamp at one code, temperature and supply."""

import dataclasses
import os
import pathlib
import re

from rxamp import measure, spice, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "rxamp.sp"
CELLS = ("bias", "input_coupling", "gain_core", "output_buffer")

# Stage outputs, and the two nets of the core that each side's Mr joins. Each
# Md has its source on its own side's output, so the offset between them is nil
# by construction and the bench reports each side's resistance instead. Mr is
# found by its nets, because an extracted core renames its devices.
STAGES = {
    "stage 1": (("xdut.xcore.x1p", "xdut.xcore.x1n"), (("x1p", "a1p"), ("x1n", "a1n"))),
    "stage 2": (("xdut.corep", "xdut.coren"), (("outp", "a2p"), ("outn", "a2n"))),
}

SOURCE_OHMS = 50
LOAD_FARADS = 100e-15

# The operating point failed on the followers' isolbox diodes, with gmin and
# source stepping, in the model's block run (ff, 1.08 V, -20 C, code 0) and in
# a mismatch sample at ff, 1.32 V and 85 C. A 1 Tohm shunt on every node lets
# both converge, and the nominal figures stay the same.
SHUNT_OPTION = ".option rshunt=1e12"


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Response:
    gain_db: float
    bandwidth_hz: float
    peaking_db: float
    levels: dict
    supply_ma: float

    def resistance_spread(self):
        """Largest |ln(R_plus / R_minus)| over the stages."""
        import math
        return max(abs(math.log(plus / minus)) for _, plus, minus in self.levels.values())


def typical_header():
    """Model lines of the typical corner, for runs made outside a sign-off run."""
    return ("\n".join([".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
                       ".lib cornerCAP.lib cap_typ", ".lib cornerDIO.lib dio_tt",
                       ".option seed=1"]) + "\n")


def cell_netlist():
    """The project's own leaf cells, for runs made outside a sign-off run."""
    return "".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS)


def resistor_units(netlist_text):
    """Mr instances of each stage and side: the NMOS of the core between output and AI gate."""
    body = re.search(r"^\.subckt\s+gain_core\b.*?^\.ends", re.sub(r"\n\+", " ", netlist_text), re.M | re.S | re.I)
    if not body:
        raise BenchError("no gain_core subcircuit in the netlist")
    devices = []
    for line in body.group(0).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        positional = [word.lower() for word in words[1:] if "=" not in word]
        if len(positional) == 5 and positional[-1] == "sg13_lv_nmos":
            drain, _, source, _ = positional[:4]
            devices.append((words[0].lower(), {drain, source}))
    units = {}
    for stage, (_, sides) in STAGES.items():
        units[stage] = tuple(sorted(name for name, nets in devices if nets == set(side)) for side in sides)
        if not all(units[stage]):
            raise BenchError(f"no Mr units of {stage} in the netlist")
    return units


def macro(title, header, netlist, code, temperature, supply, supply_source=None):
    """Deck lines of the enabled macro at a trim code, with its load; the source is the caller's."""
    if not 0 <= code <= 15:
        raise BenchError(f"trim code {code} out of range")
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = [f"* {title}, code {code}, {temperature} C, {supply} V",
             f".include {header}",
             f".include {netlist}",
             f".include {TOP}",
             f".temp {temperature}",
             f"vsupply vdd 0 {supply_source or supply}",
             "vpd pd 0 0"]
    lines += [f"vtrim{bit} trim{bit} 0 {value * supply}" for bit, value in zip((3, 2, 1, 0), bits)]
    return lines + [f"cloadp outp 0 {LOAD_FARADS}",
                    f"cloadn outn 0 {LOAD_FARADS}",
                    "xdut vdd 0 inp inn outp outn pd trim3 trim2 trim1 trim0 rxamp"]


def deck(header, netlist, code, temperature, supply, units):
    probes = " ".join(f"v({node})" for nodes, _ in STAGES.values() for node in nodes)
    conductances = [f"@n.xdut.xcore.{name}.nsg13_lv_nmos[gds]"
                    for sides in units.values() for side in sides for name in side]
    lines = macro("rxamp small signal", header, netlist, code, temperature, supply)
    lines += ["vsourcep sp 0 dc 0 ac 0.5",
              "vsourcen sn 0 dc 0 ac 0.5 180",
              f"rsourcep sp inp {SOURCE_OHMS}",
              f"rsourcen sn inn {SOURCE_OHMS}",
              SHUNT_OPTION,
              ".control",
              "op",
              "print i(vsupply)",
              f"wrdata levels.txt {probes}",
              *[f"print {vector}" for vector in conductances],
              "ac dec 40 10meg 20g",
              "let gain = vdb(outp,outn)",
              "wrdata ac.txt gain",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run(folder, header_text, netlist_text, code, temperature, supply):
    """Run one deck in its own folder and return its gain, bandwidth, peaking and levels."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(netlist_text)
    units = resistor_units(netlist_text)
    try:
        printed = spice.run(folder, "ac", deck(folder / "header.spice", folder / "cells.spice", code, temperature,
                                               supply, units))
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    frequency, gain = measure.read_columns(folder / "ac.txt", 2)
    return Response(measure.value_at(frequency, gain, 100e6),
                    measure.bandwidth(frequency, gain),
                    measure.peaking(frequency, gain),
                    read_levels(folder / "levels.txt", printed, units),
                    read_supply(printed))


def read_supply(printed):
    """Supply current in mA from the operating point; the source sinks it, so ngspice prints it negative."""
    found = re.findall(r"^i\(vsupply\)\s*=\s*(\S+)", printed, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one supply current in the output, found {len(found)}")
    try:
        current = -float(found[0]) * 1e3
    except ValueError:
        raise BenchError(f"unreadable supply current {found[0]}") from None
    if not current > 0:
        raise BenchError(f"supply current {current} mA is not positive")
    return current


def read_levels(path, printed, units):
    """Output common mode and each side's Mr resistance, per stage."""
    columns = measure.read_columns(path, 2 * sum(len(nodes) for nodes, _ in STAGES.values()), least_rows=1)
    values = iter(float(column[0]) for column in columns[1::2])
    conductance = {}
    for match in re.finditer(r"^@n\.xdut\.xcore\.(\w+)\.nsg13_lv_nmos\[gds\]\s*=\s*(\S+)", printed, re.M):
        try:
            conductance[match[1].lower()] = float(match[2])
        except ValueError:
            raise BenchError(f"unreadable conductance {match[0]}") from None
    levels = {}
    for stage, (nodes, _) in STAGES.items():
        plus, minus = (next(values) for _ in nodes)
        resistances = []
        for side in units[stage]:
            try:
                total = sum(conductance[name] for name in side)
            except KeyError as missing:
                raise BenchError(f"no conductance printed for {missing}") from None
            if total <= 0:
                raise BenchError(f"{stage}: Mr conductance {total} is not positive")
            resistances.append(1 / total)
        levels[stage] = ((plus + minus) / 2, *resistances)
    return levels


def signoff_inputs(bench):
    """Header text, netlist text, run folder and supply that signoff hands a command bench."""
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        values[name] = os.environ.get(name)
        if not values[name]:
            raise BenchError(f"${name} is not set; bench {bench} runs under signoff")
    try:
        supply = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"$SIGNOFF_VDD is not a number: {values['SIGNOFF_VDD']}") from None
    return (pathlib.Path(values["SIGNOFF_HEADER"]).read_text(), pathlib.Path(values["SIGNOFF_NETLIST"]).read_text(),
            pathlib.Path(values["SIGNOFF_DIR"]), supply)


def production_trim(folder, header_text, netlist_text):
    """The tester's trim: bandwidth and supply current at the centre code, 27 C and 1.2 V, then the table's choice."""
    centre = run(folder, header_text, netlist_text, trim.CENTRE_CODE, trim.TEMPERATURE_C, trim.SUPPLY_VOLTS)
    return centre, trim.choose(centre.bandwidth_hz, trim.load_table(), supply_ma=centre.supply_ma)

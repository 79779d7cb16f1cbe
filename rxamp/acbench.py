# ------------------------------------------------------------------------------
# acbench.py  small-signal runs of the whole macro
# ------------------------------------------------------------------------------
"""Write and run one ngspice .ac deck of rxamp at one code, temperature and supply."""

import dataclasses
import os
import pathlib
import shutil
import subprocess

from rxamp import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "rxamp.sp"
CELLS = ("bias", "input_coupling", "gain_core", "output_buffer")

# Stage output nodes and the Md source (sense node) of each stage
STAGES = {
    "stage 1": ("xdut.xcore.x1p", "xdut.xcore.x1n", "xdut.xcore.cm1"),
    "stage 2": ("xdut.corep", "xdut.coren", "xdut.xcore.cm2"),
}

SOURCE_OHMS = 50
LOAD_FARADS = 100e-15


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Response:
    gain_db: float
    bandwidth_hz: float
    peaking_db: float
    levels: dict


def typical_header():
    """Model lines of the typical corner, for runs made outside a sign-off run."""
    return ("\n".join([".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
                       ".lib cornerCAP.lib cap_typ", ".option seed=1"]) + "\n")


def cell_netlist():
    """The project's own leaf cells, for runs made outside a sign-off run."""
    return "".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS)


def deck(header, netlist, code, temperature, supply):
    if not 0 <= code <= 15:
        raise BenchError(f"trim code {code} out of range")
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    probes = " ".join(f"v({node})" for nodes in STAGES.values() for node in nodes)
    lines = [f"* rxamp small signal, code {code}, {temperature} C, {supply} V",
             f".include {header}",
             f".include {netlist}",
             f".include {TOP}",
             f".temp {temperature}",
             f"vsupply vdd 0 {supply}",
             "vpd pd 0 0"]
    lines += [f"vtrim{bit} trim{bit} 0 {value * supply}" for bit, value in zip((3, 2, 1, 0), bits)]
    lines += [f"vsourcep sp 0 dc 0 ac 0.5",
              f"vsourcen sn 0 dc 0 ac 0.5 180",
              f"rsourcep sp inp {SOURCE_OHMS}",
              f"rsourcen sn inn {SOURCE_OHMS}",
              f"cloadp outp 0 {LOAD_FARADS}",
              f"cloadn outn 0 {LOAD_FARADS}",
              "xdut vdd 0 inp inn outp outn pd trim3 trim2 trim1 trim0 rxamp",
              ".control",
              "op",
              f"wrdata levels.txt {probes}",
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
    if "SPICE_USERINIT_DIR" not in os.environ:
        init = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        shutil.copy(init, folder / ".spiceinit")
        with open(folder / ".spiceinit", "a") as handle:
            handle.write("set num_threads=1\n")
    (folder / "ac.sp").write_text(deck(folder / "header.spice", folder / "cells.spice", code, temperature, supply))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=900)
    (folder / "ac.log").write_text(done.stdout + done.stderr)
    failed = [line for line in done.stdout.splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or failed:
        raise BenchError(f"ngspice failed in {folder}: {failed[:3] or done.returncode}")
    frequency, gain = measure.read_columns(folder / "ac.txt", 2)
    return Response(measure.value_at(frequency, gain, 100e6),
                    measure.bandwidth(frequency, gain),
                    measure.peaking(frequency, gain),
                    read_levels(folder / "levels.txt"))


def read_levels(path):
    columns = measure.read_columns(path, 2 * sum(len(nodes) for nodes in STAGES.values()), least_rows=1)
    values = iter(float(column[0]) for column in columns[1::2])
    levels = {}
    for stage, nodes in STAGES.items():
        plus, minus, sense = (next(values) for _ in nodes)
        levels[stage] = ((plus + minus) / 2, sense)
    return levels

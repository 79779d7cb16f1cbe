# ------------------------------------------------------------------------------
# gmid.py  gm/ID and delay tables of sg13_lv devices
# ------------------------------------------------------------------------------
"""Sweep sg13_lv_nmos and sg13_lv_pmos in ngspice and tabulate their gm/ID data.

Run as ``python3 -m rxamp.gmid`` to regenerate ``rxamp/tables/*.csv``.
"""

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

from rxamp import spice

# ------------------------------------------------------------------------------
# Sweep set-up
# ------------------------------------------------------------------------------

CORNERS = {
    "tt_1v20_27c": ("tt", 1.2, 27.0),
    "ss_1v08_m20c": ("ss", 1.08, -20.0),
    "ff_1v32_85c": ("ff", 1.32, 85.0),
}
LENGTHS_UM = (0.13, 0.26, 0.5, 1.0)
WIDTH_UM = 10.0
VGS_STEP = 0.01
DEVICES = ("nmos", "pmos")

COLUMNS = ("l_um", "vgs", "id_w", "gm_id", "gds_id", "ft_ghz",
           "cgg_w", "cgd_w", "cdd_w", "vth")
UNITS = ("um", "V", "uA/um", "1/V", "1/V", "GHz", "fF/um", "fF/um", "fF/um", "V")

TABLE_DIR = pathlib.Path(__file__).resolve().parent / "tables"
VECTORS = ("ids", "gm", "gds", "cgg", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth")


class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(device, process, vdd, temp):
    """One ngspice deck that sweeps every length of one device at one corner."""
    sign = 1.0 if device == "nmos" else -1.0
    lines = [f"* gm/ID sweep sg13_lv_{device} {process}",
             f".lib cornerMOSlv.lib mos_{process}",
             f".temp {temp}",
             "vg g 0 0"]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"vd{index} d{index} 0 {sign * vdd / 2:.4f}")
        lines.append(f"x{index} d{index} g 0 0 sg13_lv_{device} "
                     f"w={WIDTH_UM}u l={length}u ng=1")
    saves = " ".join(f"@n.x{index}.nsg13_lv_{device}[{name}]"
                     for index in range(len(LENGTHS_UM)) for name in VECTORS)
    lines += [f".save {saves}",
              ".control",
              f"dc vg 0 {sign * vdd:.4f} {sign * VGS_STEP:.4f}",
              f"wrdata sweep.txt {saves}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_sweep(device, corner, workdir):
    process, vdd, temp = CORNERS[corner]
    folder = pathlib.Path(workdir) / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_init(folder)
    (folder / "sweep.sp").write_text(deck(device, process, vdd, temp))
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    data_file = folder / "sweep.txt"
    if result.returncode != 0 or not data_file.exists():
        raise SweepError(f"ngspice failed for {device} at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse(data_file.read_text(), vdd, device)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def parse(text, vdd, device):
    """Turn wrdata output (x, y pairs per vector) into table rows."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise SweepError(f"unreadable sweep output: {error}") from None
    expected = 2 * len(VECTORS) * len(LENGTHS_UM)
    if data.ndim != 2 or data.shape[1] != expected or data.shape[0] < 10:
        raise SweepError(f"sweep output has shape {data.shape}, expected (n, {expected})")
    vgs = np.abs(data[:, 0])
    table = []
    for index, length in enumerate(LENGTHS_UM):
        base = 2 * len(VECTORS) * index
        vector = {name: data[:, base + 2 * position + 1] for position, name in enumerate(VECTORS)}
        ids = np.abs(vector["ids"])
        keep = ids > 1e-12
        gm = np.abs(vector["gm"])
        cgg = vector["cgg"] + vector["cgsol"] + vector["cgdol"]
        cgd = vector["cgd"] + vector["cgdol"]
        cdd = vector["cdd"] + vector["cgdol"] + vector["cjd"]
        ft = gm / (2 * np.pi * cgg)
        for point in np.nonzero(keep)[0]:
            table.append((length, vgs[point],
                          ids[point] / WIDTH_UM * 1e6,
                          gm[point] / ids[point],
                          abs(vector["gds"][point]) / ids[point],
                          ft[point] / 1e9,
                          cgg[point] / WIDTH_UM * 1e15,
                          cgd[point] / WIDTH_UM * 1e15,
                          cdd[point] / WIDTH_UM * 1e15,
                          abs(vector["vth"][point])))
    return np.array(table)


def write_table(path, device, corner, table):
    process, vdd, temp = CORNERS[corner]
    header = ["# Generated by rxamp/gmid.py (python3 -m rxamp.gmid); do not edit.",
              f"# sg13_lv_{device}, {process}, {temp:g} C, |VDS| = {vdd / 2:g} V, W = {WIDTH_UM:g} um, ng = 1, VSB = 0",
              "# " + ",".join(f"{name} [{unit}]" for name, unit in zip(COLUMNS, UNITS)),
              ",".join(COLUMNS)]
    body = [",".join(f"{value:.5g}" for value in row) for row in table]
    path.write_text("\n".join(header + body) + "\n")


def table_path(device, corner):
    return TABLE_DIR / f"{device}_{corner}.csv"


def load(device, corner):
    path = table_path(device, corner)
    if not path.exists():
        raise SweepError(f"missing table {path}; run python3 -m rxamp.gmid")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise SweepError(f"garbled table header in {path}")
    try:
        values = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise SweepError(f"garbled table row in {path}") from None
    if values.ndim != 2 or values.shape[1] != len(COLUMNS):
        raise SweepError(f"garbled table {path}")
    return {name: values[:, index] for index, name in enumerate(COLUMNS)}


def lookup(device, corner, length_um, gm_id, column):
    """Interpolate one column at a gm/ID on the strong-inversion side of the curve."""
    data = load(device, corner)
    select = np.isclose(data["l_um"], length_um)
    if not select.any():
        raise SweepError(f"no length {length_um} um in the {device} table")
    rows = {name: column[select] for name, column in data.items()}
    strong = rows["vgs"] >= rows["vgs"][np.argmax(rows["gm_id"])]
    rows = {name: column[strong] for name, column in rows.items()}
    order = np.argsort(rows["gm_id"])
    if not rows["gm_id"].min() <= gm_id <= rows["gm_id"].max():
        raise SweepError(f"gm/ID {gm_id} outside the {device} table at L = {length_um} um")
    return float(np.interp(gm_id, rows["gm_id"][order], rows[column][order]))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep sg13_lv devices into gm/ID tables")
    parser.add_argument("--out", default=str(TABLE_DIR))
    parser.add_argument("--work", default=None, help="run folder (default: a temporary one)")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    work = args.work or tempfile.mkdtemp(prefix="gmid_")
    for device in DEVICES:
        for corner in CORNERS:
            table = run_sweep(device, corner, work)
            write_table(out / f"{device}_{corner}.csv", device, corner, table)
            print(f"{device} {corner}: {len(table)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())

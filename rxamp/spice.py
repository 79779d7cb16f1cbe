# ------------------------------------------------------------------------------
# spice.py  run folders for ngspice
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

KIT_INIT = pathlib.Path("ihp-sg13g2/libs.tech/ngspice/.spiceinit")


def write_init(folder):
    """The kit's .spiceinit in `folder`, with one thread so that parallel runs share the cores."""
    try:
        kit = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_INIT
    except KeyError:
        raise FileNotFoundError("PDK_ROOT is not set; the kit's .spiceinit can't be found") from None
    shutil.copy(kit, pathlib.Path(folder) / ".spiceinit")
    with open(pathlib.Path(folder) / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")


class SpiceError(RuntimeError):
    pass


BASIC_FAILURE = re.compile(r"^(error|fatal)|timestep too small", re.I)


def run(folder, name, text, timeout=900, outputs=(), failure=BASIC_FAILURE):
    """Write deck `name`.sp in `folder`, run ngspice in batch there, and return its printed output.

    The run folder gets the kit's .spiceinit unless signoff has set one up, and
    the files named in `outputs` are removed first, so that an earlier run's
    are never read as this one's. A line that `failure` matches, a time-out or
    a non-zero exit fails the run.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        write_init(folder)
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice timed out in {folder}") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    failed = [line.strip() for line in (done.stdout + "\n" + done.stderr).splitlines() if failure.search(line.strip())]
    if done.returncode != 0 or failed:
        raise SpiceError(f"ngspice failed in {folder}: {failed[:3] or done.returncode}")
    return done.stdout

# ------------------------------------------------------------------------------
# spice.py  run folders for ngspice
# ------------------------------------------------------------------------------

import os
import pathlib
import shutil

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

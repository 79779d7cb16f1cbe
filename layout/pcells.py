# ------------------------------------------------------------------------------
# pcells.py  kit PCells of the gain core, drawn by KLayout
# ------------------------------------------------------------------------------
# Run as: klayout -zz -r layout/pcells.py -rd spec=LIST.json -rd out=CELLS.gds
# with KLAYOUT_PATH at the kit's klayout folder. Every entry of the list is
# [cell name, PCell name, {parameter: string}] and becomes one top cell.

import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcells: library SG13_dev not found, check KLAYOUT_PATH")

with open(spec) as handle:
    entries = json.load(handle)

layout = pya.Layout()
layout.dbu = 0.001

for name, pcell, parameters in entries:
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"pcells: {pcell} {parameters} not made")
    holder = layout.create_cell(name)
    holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    holder.flatten(True)

for cell in list(layout.each_cell()):
    if cell.name not in {entry[0] for entry in entries}:
        layout.delete_cell(cell.cell_index())

layout.write(out)

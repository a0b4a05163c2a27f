# ------------------------------------------------------------------------------
# pcells.py    Kit device PCells written out as plain cells
# ------------------------------------------------------------------------------
# Run by KLayout in batch mode, with -rd request=FILE.json -rd output=FILE.gds.
# The request is a list of {"name", "pcell", "params"}, one entry a cell.

import json
import os
import sys

import pya

LIBRARY = "SG13_dev"

# Kit PCell library
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
for folder in (kit, os.path.join(kit, "pycell4klayout-api", "source", "python")):
    if folder not in sys.path:
        sys.path.append(folder)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library

if pya.Library.library_by_name(LIBRARY) is None:
    raise SystemExit(f"the kit's {LIBRARY} library did not load")

# One flat cell per request
layout = pya.Layout()
layout.dbu = 0.001
for entry in json.loads(open(request).read()):  # noqa: F821  set by -rd
    variant = layout.create_cell(entry["pcell"], LIBRARY, entry["params"])
    if variant is None or variant.bbox().empty():
        raise SystemExit(f"{entry['pcell']} {entry['params']} gave no shapes")
    cell = layout.create_cell(entry["name"])
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)

options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.write_context_info = False
layout.write(output, options)  # noqa: F821  set by -rd

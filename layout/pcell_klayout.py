# One kit PCell to its own GDS, run as: klayout -zz -r pcell_klayout.py with PCELL_SPEC set (JSON)
import json
import os

import pya

spec = json.loads(os.environ["PCELL_SPEC"])
layout = pya.Layout()
layout.dbu = 0.001
device = layout.create_cell(spec["pcell"], spec.get("library", "SG13_dev"), spec["params"])
if device is None:
    raise SystemExit(f"pcell_klayout: no PCell {spec['pcell']}")

top = layout.create_cell(spec["name"])
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
if top.bbox().empty():
    raise SystemExit(f"pcell_klayout: {spec['pcell']} {spec['params']} drew nothing")

# gdstk would otherwise read the context cell as the only top cell
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(top.cell_index())
layout.write(spec["out"], options)

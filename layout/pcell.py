# Writes one SG13_dev PCell as a static cell, run as
#   klayout -zz -rd pcell=nmos -rd name=CELL -rd params="w=2u;l=0.13u" -rd out=FILE.gds -r pcell.py
import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcell: library SG13_dev not found, check KLAYOUT_PATH")

values = {}
for item in params.split(";"):
    if item:
        key, value = item.split("=", 1)
        values[key] = value

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
variant = layout.create_cell(pcell, "SG13_dev", values)
if variant is None:
    raise SystemExit(f"pcell: no PCell {pcell} in SG13_dev")
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
layout.cleanup()
layout.write(out)

# =============================================================================
# kit_devices.py  --  kit PCells that Magic cannot draw, as GDS
# =============================================================================
# Run as `klayout -zz -r layout/kit_devices.py -rd out=FILE`. The npn13G2 cells
# with more than one emitter come from the kit's own PCell library; Magic
# reads them read-only, so their layers reach the GDS unchanged.

import os
import sys
import pya

base = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [base, base + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("kit_devices")
for emitters in (2, 4):
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": emitters})
    cell = layout.create_cell("npn13G2_nx%d" % emitters)
    cell.copy_tree(variant)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
layout.cell(top.cell_index()).flatten(False)
layout.write(out)

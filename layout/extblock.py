# =============================================================================
# extblock.py  --  add the resistor marker that Magic leaves out
# =============================================================================
# Magic writes its rppd cells without EXTBlock (111/0), and the kit's LVS then
# sees no resistor. The marker is the poly body grown as in the kit's own rppd
# cell: 0.2 um across and 0.18 um along the body. The body is the poly heads
# and the resistor layer (128/0) between them.

import sys
import klayout.db as db

gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
body_layer = layout.layer(128, 0)
marker = layout.layer(111, 0)
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body_layer))
    box = body.bbox()
    cell.shapes(marker).insert(box.enlarged(int(0.2 / layout.dbu), int(0.18 / layout.dbu)))
layout.write(gds)

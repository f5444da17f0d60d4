# EXTBlock over rppd bodies

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
body, poly, block = (layout.layer(number, 0) for number in (128, 5, 111))

# Cover each resistor's body and heads
# Magic leaves EXTBlock (111/0) out of the GDS that it writes, and without it no extractor finds
# the resistor.
fixed = 0
for cell in layout.each_cell():
    if cell.shapes(body).is_empty():
        continue
    region = db.Region(cell.shapes(body)) + db.Region(cell.shapes(poly))
    cell.shapes(block).insert(region.bbox())
    fixed += 1

layout.write(sys.argv[2])
print(f"extblock: EXTBlock added to {fixed} resistor cell(s), wrote {sys.argv[2]}")

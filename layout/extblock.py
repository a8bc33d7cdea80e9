import sys

import klayout.db as db

# Magic writes rppd without the EXTBlock marker that the kit's decks use to find the
# resistor, so it is added here as one box over the poly and body of every resistor cell.
POLY = (5, 0)
BODY = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.2

for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    body = layout.layer(*BODY)
    marker = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    for cell in layout.each_cell():
        if not cell.name.startswith(("rppd", "rhigh")):
            continue
        region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        cell.shapes(marker).insert(region.bbox().enlarged(margin, margin))
    layout.write(path)

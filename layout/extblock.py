import sys

import klayout.db as db

# Magic writes rppd and rhigh without the EXTBlock marker that the kit's decks use to find
# the resistor, so it is added here as one box over the poly and body of every resistor
# cell. rhigh also lacks its nSD, which the kit's cell draws over the same area as pSD.
POLY = (5, 0)
BODY = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.2

# Every GDS is written back without timestamps, so that a rebuilt layout is byte-identical
# to the one a signoff run read, as make results and make plots check.
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    body = layout.layer(*BODY)
    marker = layout.layer(*EXTBLOCK)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    margin = int(round(MARGIN_UM / layout.dbu))
    for cell in layout.each_cell():
        if not cell.name.startswith(("rppd", "rhigh")):
            continue
        region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        cell.shapes(marker).insert(region.bbox().enlarged(margin, margin))
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(db.Region(cell.shapes(psd)))
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)

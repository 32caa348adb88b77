import sys

import klayout.db as db

# Magic writes rppd without EXTBlock, so the kit's decks would not see a resistor.
# Each PolyRes body under SalBlock (rppd) and its contact heads get it, 0.18 um wide of the
# poly as the PCell draws it. An rsil has no SalBlock and comes with its own EXTBlock.
OVERLAP = 0.18

for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    poly_res, gat_poly, ext_block, sal_block = (layout.layer(number, 0) for number in (128, 5, 111, 28))
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(poly_res)).interacting(db.Region(cell.shapes(sal_block)))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(gat_poly)).interacting(bodies)
        cell.shapes(ext_block).insert((bodies + heads).merged().sized(round(OVERLAP / layout.dbu)))
    layout.write(path)

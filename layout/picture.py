import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) < 4:
    sys.exit("usage: picture.py LAYER_PROPERTIES.lyp OUT.png CELL.gds ...")
LAYER_PROPERTIES, OUT = sys.argv[1:3]
GAP = 10000  # nm between cells

layout = db.Layout()
top = layout.create_cell("core_picture")
x = 0
for path in sys.argv[3:]:
    part = db.Layout()
    part.read(path)
    source = part.top_cells()[0]
    target = layout.create_cell(source.name)
    target.copy_tree(source)
    box = target.bbox()
    top.insert(db.CellInstArray(target.cell_index(), db.Trans(x - box.left, -box.bottom)))
    x += box.width() + GAP

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.show_layout(layout, False)
view.load_layer_props(LAYER_PROPERTIES)
view.active_cellview().cell = top
view.max_hier()
view.zoom_fit()
view.save_image(OUT, 1000, 560)

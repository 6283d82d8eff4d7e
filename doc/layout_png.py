# Picture of drawn blocks for the datasheet, with the kit's layer colours. Several blocks go on
# one sheet in the order given, left to right, at one scale.
#
# usage: $PYTHON_EXE doc/layout_png.py PNG GDS [GDS ...]

import os
import sys

import klayout.db as db
import klayout.lay as lay

png = sys.argv[1]
sources = sys.argv[2:]
gap_um = 10.0

sheet = db.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("sheet")
x_um = 0.0
for gds in sources:
    block = db.Layout()
    block.read(gds)
    source = block.top_cell()
    target = sheet.create_cell(source.name)
    target.copy_tree(source)
    box = target.dbbox()
    shift = db.DCplxTrans(1.0, 0, False, x_um - box.left, -box.bottom)
    top.insert(db.DCellInstArray(target.cell_index(), shift))
    x_um += box.width() + gap_um

view = lay.LayoutView()
view.show_layout(sheet, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
extent = top.dbbox()
width = 1600
view.save_image(png, width, max(300, round(width * extent.height() / extent.width()) + 40))

# Picture of drawn blocks for the datasheet, with the kit's layer colours. Several blocks go on
# one sheet in the order given, left to right, at one scale. With --ports, one macro is drawn
# alone with its port names set outside its edges, each joined to its pin by a leader.
#
# usage: $PYTHON_EXE doc/layout_png.py PNG GDS [GDS ...]
#        $PYTHON_EXE doc/layout_png.py --ports PNG GDS

import os
import sys

import klayout.db as db
import klayout.lay as lay

ports = sys.argv[1] == "--ports"
arguments = sys.argv[2:] if ports else sys.argv[1:]
png = arguments[0]
sources = arguments[1:]
gap_um = 10.0
width_px = 1600

# Port names and leaders are drawn as shapes on a layer of their own, which the kit does not use
label_layer = db.LayerInfo(1000, 0)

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


def port_labels(cell):
    """Top-level pin texts of a macro as (name, x, y), each at its label's place"""
    found = {}
    for index in sheet.layer_indexes():
        info = sheet.get_info(index)
        if info.datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                found[text.string] = (text.x, text.y)
    return [(name, x, y) for name, (x, y) in sorted(found.items())]


def draw_ports(cell, shift):
    """Names outside the edges in the sheet's coordinates, pushed apart along each edge"""
    box = cell.dbbox().transformed(shift)
    size = max(box.width(), box.height()) / 45.0
    gap = 1.5 * size
    layer = sheet.layer(label_layer)
    generator = db.TextGenerator.default_generator()
    sides = {"bottom": [], "top": [], "left": [], "right": []}
    for name, x, y in port_labels(cell):
        point = shift * db.DPoint(x, y)
        distances = {"bottom": point.y - box.bottom, "top": box.top - point.y,
                     "left": point.x - box.left, "right": box.right - point.x}
        side = min(distances, key=distances.get)
        along = point.x if side in ("bottom", "top") else point.y
        sides[side].append((along, name, point))

    for side, entries in sides.items():
        if not entries:
            continue
        entries.sort()
        placed = []
        for along, name, point in entries:
            placed.append(max(along, placed[-1] + gap) if placed else along)
        # the whole group moves back so that it stays centred on its pins
        back = (sum(placed) - sum(entry[0] for entry in entries)) / len(entries)
        for (along, name, point), spot in zip(entries, placed):
            spot -= back
            text = generator.text(name, sheet.dbu, size)
            bounds = text.bbox()
            text_width = bounds.width() * sheet.dbu
            leader = 2.0 * size
            if side == "bottom":
                end = db.DPoint(spot, box.bottom - leader)
                turn = db.DCplxTrans(1.0, 90, False, spot + size / 2.0, end.y - size * 0.3 - text_width)
            elif side == "top":
                end = db.DPoint(spot, box.top + leader)
                turn = db.DCplxTrans(1.0, 90, False, spot + size / 2.0, end.y + size * 0.3)
            elif side == "left":
                end = db.DPoint(box.left - leader, spot)
                turn = db.DCplxTrans(1.0, 0, False, end.x - size * 0.3 - text_width, spot - size / 2.0)
            else:
                end = db.DPoint(box.right + leader, spot)
                turn = db.DCplxTrans(1.0, 0, False, end.x + size * 0.3, spot - size / 2.0)
            shape = text.transformed(db.CplxTrans(sheet.dbu).inverted() * turn * db.CplxTrans(sheet.dbu))
            top.shapes(layer).insert(shape)
            path = db.DPath([point, end], size * 0.12)
            top.shapes(layer).insert(path)
    return box.enlarged(db.DVector(8.0 * size, 8.0 * size))


extent = top.dbbox()
if ports:
    child = next(top.each_inst())
    extent = draw_ports(child.cell, child.dcplx_trans)

view = lay.LayoutView()
view.show_layout(sheet, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
if ports:
    node = lay.LayerPropertiesNode()
    node.source = "%d/%d@1" % (label_layer.layer, label_layer.datatype)
    node.fill_color = 0x000000
    node.frame_color = 0x000000
    node.dither_pattern = 0
    node.name = "port names"
    view.insert_layer(view.end_layers(), node)
    view.set_config("text-visible", "false")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_box(extent)
view.save_image(png, width_px, max(300, round(width_px * extent.height() / extent.width()) + 40))

# python3 scripts/column_png.py build/column/column.gds doc/column.png
# the column turned by 90 degrees: periphery at the left, row 15 at the right
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# GDS layer, colour, stipple (0 solid, 1 hollow, others hatched)
STYLE = [
    ((64, 20), 0x8080ff, 1),   # nwell
    ((65, 20), 0x00a000, 0),   # diffusion
    ((65, 44), 0x80e080, 0),   # tap
    ((66, 20), 0xe00000, 0),   # poly
    ((66, 44), 0x000000, 0),   # licon
    ((67, 20), 0xc09000, 3),   # li1
    ((67, 44), 0x000000, 0),   # mcon
    ((68, 20), 0x3050ff, 5),   # met1
    ((68, 44), 0x000040, 0),   # via
    ((69, 20), 0xff40ff, 9),   # met2
]

layout = db.Layout()
layout.read(gds)
column = layout.cell("column")
if column is None:
    sys.exit(f"{gds}: no cell column")
turned = layout.create_cell("column_turned")
turned.insert(db.DCellInstArray(column.cell_index(), db.DCplxTrans(1, 270, False, 0, 0)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.show_layout(layout, False)
view.cellview(index).cell = turned
view.clear_layers()
for (layer, datatype), colour, stipple in STYLE:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
box = turned.dbbox()
width = 2000
height = int(width * box.height() / box.width()) + 20
view.save_image(png, width, height)

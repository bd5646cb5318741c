# Writes a PNG of a GDS cell with the kit's layer colours: plot.py GDS CELL PNG
import os
import sys

import klayout.lay as lay

gds, cell, png = sys.argv[1:4]
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")
index = view.load_layout(gds, False)
view.load_layer_props(layers)
layout = view.cellview(index).layout()
view.select_cell(layout.cell(cell).cell_index(), index)
view.max_hier()
box = layout.cell(cell).dbbox().enlarged(2.0, 2.0)
width = 1600
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)

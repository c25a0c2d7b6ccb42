import sys

import klayout.lay as lay

gds, png, properties = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# the image takes the cell's own proportions
box = view.active_cellview().layout().top_cell().bbox()
width = 1000
view.save_image(png, width, round(width * box.height() / box.width()))

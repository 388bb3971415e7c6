import sys

import klayout.db as db
import klayout.lay as lay

gds, cell, png = sys.argv[1:4]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
view.max_hier()

colours = {
    (64, 20): "#c8e6c9", (65, 20): "#4caf50", (66, 20): "#e53935", (67, 20): "#8e24aa",
    (68, 20): "#1e88e5", (69, 20): "#fb8c00", (70, 20): "#00897b",
}
for layer in view.each_layer():
    key = (layer.source_layer, layer.source_datatype)
    layer.visible = key in colours
    if layer.visible:
        layer.fill_color = int(colours[key][1:], 16)
        layer.frame_color = layer.fill_color
        layer.dither_pattern = 5 if key[0] in (64, 69, 70) else 2
view.zoom_fit()
view.save_image(png, 900, 1400)

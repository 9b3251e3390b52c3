import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# drawn layers only, light fills so that the wiring stays readable
shown = {
    (64, 20): "#c8c8ff",   # nwell
    (65, 20): "#40a040",   # diff
    (66, 20): "#d04040",   # poly
    (67, 20): "#b080d0",   # li
    (68, 20): "#4070e0",   # met1
    (69, 20): "#d0a020",   # met2
    (70, 20): "#20b0b0",   # met3
    (71, 20): "#e07020",   # met4
    (89, 44): "#a0a0a0",   # capm
}
cursor = view.begin_layers()
while not cursor.at_end():
    layer = cursor.current()
    key = (layer.source_layer, layer.source_datatype)
    node = lay.LayerPropertiesNode()
    node.source = layer.source
    if key in shown:
        node.fill_color = int(shown[key][1:], 16)
        node.frame_color = node.fill_color
        node.dither_pattern = 1
        node.visible = True
    else:
        node.visible = False
    view.set_layer_properties(cursor, node)
    cursor.next()

extent = view.active_cellview().layout().top_cell().dbbox()
view.zoom_box(extent.enlarged(2.0, 2.0))
height = int(width * (extent.height() + 4.0) / (extent.width() + 4.0))
view.save_image(png, width, max(height, 100))

# Variables gds, picture and layers come from klayout's -rd options.
import klayout.lay as lay

# the top metals cover the rows, so only their outlines are drawn
OUTLINED = {(126, 0), (134, 0)}
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.load_layer_props(layers)
view.max_hier()

for node in view.each_layer():
    pair = (node.source_layer, node.source_datatype)
    node.visible = pair in SHOWN
    if pair in OUTLINED:
        node.dither_pattern = 1
        node.transparent = True

view.zoom_fit()
view.save_image(picture, 1200, 1200)

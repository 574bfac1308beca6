# Variables gds, picture and layers come from klayout's -rd options.
import klayout.db as db
import klayout.lay as lay

PIXELS_PER_UM = 100
MARGIN_UM = 0.2

# wells, implant and the cell boundary are drawn as outlines
OUTLINED = {(31, 0), (14, 0), (189, 4)}
SHOWN = {(31, 0), (14, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (189, 4)}

# a label counts as a pin's when it lies on a shape of its metal's pin layer
LABELS = {8: (8, 25), 10: (10, 25), 30: (30, 25)}

view = lay.LayoutView(True)
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#ffffff")
view.set_config("text-font", "0")
view.set_config("default-font-size", "18")
view.load_layout(gds, False)
view.load_layer_props(layers)
view.max_hier()

# Magic also writes the names of some inner nets as labels, and puts the
# labels of KS and KZ on one spot at the right edge. Each pin's label is moved
# to the middle of its pin shape, and of two labels on one spot the upper
# metal's goes above the shape and the lower's below; other labels are dropped.
layout = view.cellview(0).layout()
top = view.cellview(0).cell
placed = {}
for metal, (layer, datatype) in sorted(LABELS.items(), reverse=True):
    text_index = layout.find_layer(layer, datatype)
    pin_index = layout.find_layer(metal, 2)
    if text_index is None or pin_index is None:
        continue
    texts = top.shapes(text_index)
    labels = [shape.text for shape in texts.each() if shape.is_text()]
    texts.clear()
    for pin in top.shapes(pin_index).each():
        box = pin.bbox()
        for label in labels:
            if not box.contains(label.trans.disp):
                continue
            text = db.Text(label.string, db.Trans(box.center()))
            text.halign = db.Text.HAlignCenter
            text.valign = db.Text.VAlignCenter
            if box.center() in placed:
                upper = placed[box.center()]
                moved = upper.text
                moved.trans = db.Trans(db.Point(box.center().x, box.top))
                moved.valign = db.Text.VAlignBottom
                upper.text = moved
                text.trans = db.Trans(db.Point(box.center().x, box.bottom))
                text.valign = db.Text.VAlignTop
            placed[box.center()] = texts.insert(text)
            break

for node in view.each_layer():
    pair = (node.source_layer, node.source_datatype)
    node.visible = pair in SHOWN or pair in LABELS.values()
    if pair in OUTLINED:
        node.dither_pattern = 1
        node.transparent = True

box = top.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
view.zoom_box(box)
view.save_image(picture, round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM))

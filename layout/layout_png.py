# ----------------------------------------------------------------------------
# layout_png.py  Layout picture of a drawn block for the notes
# ----------------------------------------------------------------------------
# Run as: klayout -zz -rd gds=... -rd lyp=... -rd png=... -r layout/layout_png.py

import pya

WIDTH = 1000

# Layers shown (GDS layer, datatype), the rest are hidden
SHOWN = {(65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (68, 5), (69, 5), (70, 5), (71, 5)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
view.set_config("text-color", "#000000")
view.max_hier()

layout = view.cellview(0).layout()
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in SHOWN
    iterator.next()

# The picture takes the block's own aspect, with a margin for the labels
box = view.cellview(0).cell.dbbox()
height = int(WIDTH * box.height() / box.width() * 1.05) + 20

view.zoom_fit()
view.save_image(png, WIDTH, height)

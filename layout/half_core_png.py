# ============================================================================
# half_core_png.py  datasheet picture of the drawn half core
# ============================================================================

# Run as: klayout -zz -rd gds=GDS -rd png=PNG -rd lyp=LYP -r layout/half_core_png.py

import pya

WIDTH = 1600

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()

# fills and markers hide the devices at this scale
HIDDEN = {(81, 53), (64, 18), (75, 20), (125, 44), (235, 4)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in HIDDEN:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * box.height() / box.width()) + 1
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(png, WIDTH, height)

import os
import pya

gds = globals().get("gds", "build/layout/input_buffer.gds")
png = globals().get("png", "doc/input_buffer_layout.png")
layer_properties = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(layer_properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# metal fills hide the devices at this size, so only the lower layers and the
# top metal are drawn
shown = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (128, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = int(globals().get("height", 560))
width = int(height * box.width() / box.height())
view.zoom_box(box)
view.save_image(png, width, height)

# Routed controller as a PNG: klayout -zz -r doc/controller_layout.py -rd gds=GDS -rd out=PNG
import pya

WIDTH = 640

# layer and datatype, colour
LAYERS = (
    ((19, 0), 0x4060c0),  # M1
    ((20, 0), 0xd04040),  # M2
    ((30, 0), 0x30a050),  # M3
    ((40, 0), 0xc08020),  # M4
    ((50, 0), 0x8040b0),  # M5
    ((60, 0), 0x20a0a0),  # M6
    ((70, 0), 0x606060),  # M7
)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
view.max_hier()

for (layer, datatype), colour in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 0
    view.insert_layer(view.end_layers(), properties)

view.zoom_fit()
box = view.box()
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(out, WIDTH, height, 0, 0, 0, box, False)

# draws a small PNG of one block's layout with the kit's layer colours;
# run as: klayout -zz -r scripts/layout_png.py -rd gds=IN.gds -rd png=OUT.png
import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 640
HEIGHT = 480

# well, diffusion, tap, poly, local interconnect, metal1 to metal3, their contacts,
# MIM top plate and the labels; implants and markers would hide the devices
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (89, 44),
         (64, 5), (66, 5), (67, 5), (68, 5), (69, 5), (70, 5)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    iterator.next()

view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)

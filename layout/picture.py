# klayout -zz -r layout/picture.py -rd gds=build/layout/subtha.gds -rd png=doc/subtha_layout.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# cuts, labels and pins only clutter a picture of the whole block
for layer in view.each_layer():
    if layer.source_datatype in (5, 16, 44) or layer.source_layer in (95, 125):
        layer.visible = False
view.zoom_fit()
view.save_image(png, 640, 1000)

# klayout -zz -r layout/picture.py -rd gds=build/layout/subtha.gds -rd png=doc/subtha_layout.png
import os

import pya


def picture(gds, png, height=1000):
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

    # the image takes the cell's aspect ratio, with a margin for the frame
    box = view.active_cellview().cell.dbbox()
    width = int(height * (box.width() + 2.0) / (box.height() + 2.0))
    view.save_image(png, width, height)


picture(gds, png)

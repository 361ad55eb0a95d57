"""Save a PNG of a GDS with the kit's layer colours: klayout -zz -r rodmin/layout/picture.py -rd gds=PATH -rd output=PNG."""

import os

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 1400, 300
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0)}

# The kit's Metal2 is too pale to read at this size
COLOURS = {(10, 0): 0x3050d0}


def main(gds, output, width=WIDTH, height=HEIGHT):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    for node in view.each_layer():
        info = db.LayerInfo(node.source_layer, node.source_datatype)
        key = (info.layer, info.datatype)
        node.visible = key in SHOWN or info.datatype == 25
        if key in COLOURS:
            node.fill_color = node.frame_color = COLOURS[key]
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, width, height)


main(globals()["gds"], globals()["output"], int(globals().get("width", WIDTH)), int(globals().get("height", HEIGHT)))

# Makes doc/amebrx_tia.png, the picture of the drawn TIA pair, from the built GDS.
# Run as: klayout -zz -r doc/amebrx_tia_png.py -rd gds=build/layout/amebrx_tia.gds -rd png=doc/amebrx_tia.png
import os

import pya

gds = globals().get("gds", "build/layout/amebrx_tia.gds")
png = globals().get("png", "doc/amebrx_tia.png")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# the text and marker layers of the PCells only clutter the picture
hidden = {(63, 0), (51, 0), (52, 0), (40, 0), (24, 0), (111, 0)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

view.zoom_fit()
view.save_image(png, 1200, 900)

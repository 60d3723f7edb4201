# rectifier layout snapshot for the documentation
# Run: klayout -zz -r layout/snapshot.py -rd gds=build/layout/rectifier.gds -rd png=doc/rectifier_layout.png
import os

import klayout.lay as lay

gds = globals().get("gds", "build/layout/rectifier.gds")
png = globals().get("png", "doc/rectifier_layout.png")
props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(props)
view.max_hier()

# text markers of the PCells clutter the picture
hidden = {(63, 0), (51, 0), (40, 0)}
node = view.begin_layers()
while not node.at_end():
    layer = node.current()
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
    node.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 640, 780)

# ----------------------------------------------------------------------------
# plot_layout.py -- PNG of the array layout, run in KLayout
# ----------------------------------------------------------------------------
# klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG
import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# Drawing layers only, so the picture stays readable
SHOWN = {(64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20),
         (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(PROPERTIES)
view.max_hier()

layout = view.cellview(0).layout()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 840)

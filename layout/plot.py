"""Makes doc/core_layout.png, the picture of the drawn core, from build/gds/core.gds.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py

(make layout-png). It shows the wells, diffusion, poly and Metal1 to TopMetal1 with the kit's
layer colours, without the PCells' text and marker layers.
"""
import os

import pya

GDS, PNG = "build/gds/core.gds", "doc/core_layout.png"
SHOWN = {(31, 0), (1, 0), (14, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view.load_layer_props(lyp)
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(it, props)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1100, 700)
print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} KB)")

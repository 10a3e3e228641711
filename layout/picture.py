# ------------------------------------------------------------------
# picture.py    PNG of the drawn core for the design notes
# ------------------------------------------------------------------
# Run under KLayout: klayout -zz -r layout/picture.py -rd gds=... -rd png=...
import os

import pya

gds = globals().get("gds", "build/gds/tia_core.gds")
png = globals().get("png", "doc/core_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1500)

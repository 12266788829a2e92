# Runs inside klayout -zz: writes doc/layout_dccii_core.png, a generated picture of the built core,
# from build/layout/dccii_core.gds with the kit's layer colours.
#   klayout -zz -r layout/picture.py -rd gds=build/layout/dccii_core.gds -rd png=doc/layout_dccii_core.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image_with_options(png, 900, 1100, 0, 0, 0, pya.DBox(), False)

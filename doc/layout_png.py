# klayout -zz -r doc/layout_png.py -rd gds=build/layout/ota.gds -rd png=doc/ota_layout.png
import os

import pya

layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, int(width) if "width" in globals() else 900, int(height) if "height" in globals() else 900)

# Picture of a GDS with the kit's layer colours, for klayout -zz -r with -rd gds=... -rd png=...
import os

import pya

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {"TEXT", "HeatTrans", "Substrate"}

view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821  given by -rd
view.load_layer_props(PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    if layer.source_name in HIDDEN or layer.source_layer in (63, 51, 40) or layer.source_datatype not in (0,):
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 900, 520)  # noqa: F821

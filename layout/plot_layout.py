"""Draw a PNG of the core's GDS with the kit's layer colours.

Run by make as: klayout -b -r layout/plot_layout.py -rd gds=build/layout/core_bjt.gds -rd png=doc/core_bjt_layout.png
"""
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH_PX = 500

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821, set by klayout -rd
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
height_px = int(WIDTH_PX * bbox.height() / bbox.width())
view.save_image(png, WIDTH_PX, height_px)  # noqa: F821, set by klayout -rd
print(f"{png}: {WIDTH_PX} x {height_px} px")  # noqa: F821

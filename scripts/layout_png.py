# =============================================================================
# layout_png.py  KLayout batch plot of a GDS
# =============================================================================
# klayout -b -r scripts/layout_png.py -rd gds=FILE -rd png=FILE -rd lyp=FILE

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 1200)

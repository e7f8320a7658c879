# draws doc/tick_core.png, the picture of the core layout in the layout notes, from the built GDS
# run as: klayout -zz -r layout/tick_core_png.py -rd gds=build/gds/tick_core.gds -rd png=doc/tick_core.png

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 820, 500)

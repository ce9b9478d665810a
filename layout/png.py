import os

import pya

SOURCE = "build/layout/sumrix_core.gds"
TARGET = "doc/layout_core.png"
WIDTH, HEIGHT = 1200, 700     # pixels

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(TARGET, WIDTH, HEIGHT)

# png: a drawn cell's layout picture, doc/CELL_layout.png (generated here), in the kit's KLayout colours
#   $PYTHON_EXE layout/png.py CELL WIDTH HEIGHT      (make layout-png)
import os
import sys

import klayout.lay as lay

cell, width, height = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = lay.LayoutView()
view.load_layout(f"build/layout/{cell}.gds", True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(f"doc/{cell}_layout.png", width, height)

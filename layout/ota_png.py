# ota_png: the ota's layout drawing, doc/ota_layout.png (generated here), in the kit's KLayout colours
import os
import klayout.lay as lay

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = lay.LayoutView()
view.load_layout("build/layout/ota.gds", True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
# 1200 x 420 px: about 40 kB
view.save_image("doc/ota_layout.png", 1200, 420)

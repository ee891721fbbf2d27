# Run by `make layout-png` in KLayout's batch mode: klayout -zz -rd gds=... -rd png=... -r layout/snapshot.py
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = 1000
view.save_image_with_options(png, round(height * box.width() / box.height()), height, 0, 0, 0, box, False)

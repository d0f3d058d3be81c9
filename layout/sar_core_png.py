# generator of doc/sar_core_layout.png from build/layout/sar_core.gds
import os

import pya

GDS = "build/layout/sar_core.gds"
PNG = "doc/sar_core_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
width = 2400
height = int(width * box.height() / box.width()) + 1
view.resize(width, height)
view.zoom_box(box)
view.save_image(PNG, width, height)
print(f"{PNG}: {width} x {height}")

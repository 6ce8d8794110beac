import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1600)
arguments = parser.parse_args()

view = lay.LayoutView()
view.load_layout(arguments.gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox()
height = max(120, int(arguments.width * box.height() / box.width()))
view.resize(arguments.width, height)
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(arguments.png, arguments.width, height)

import argparse
import os

import pya

# the kit's layer colours, with the implants, wells and markers left out so the wiring shows
HIDDEN = {(64, 20), (93, 44), (94, 20), (78, 44), (95, 20), (235, 4)}

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("-o", "--output", required=True)
parser.add_argument("--width", type=int, default=900)
parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"), help="part to draw, in um")
args = parser.parse_args()

view = pya.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layout = view.cellview(0).layout()
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in HIDDEN:
        node.visible = False
    layers.next()
view.max_hier()
if args.window:
    box = pya.DBox(*args.window)
    view.zoom_box(box)
else:
    view.zoom_fit()
    box = layout.top_cell().dbbox()
height = int(args.width * box.height() / box.width())
view.save_image(args.output, args.width, height)

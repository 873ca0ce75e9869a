"""Render a GDS cell to a PNG with the kit's layer colours."""
import argparse
import os
from pathlib import Path

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
parser.add_argument("--hide", default="", help="layer numbers to leave out, with commas between them")
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(str(Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")))
hidden = {int(number) for number in args.hide.split(",") if number}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if node.source_layer in hidden or node.source_datatype not in (20, 44):
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(1, 1)
height = round(args.width * box.height() / box.width())
view.resize(args.width, height)
view.zoom_box(box)
view.save_image(args.png, args.width, height)

# ------------------------------------------------------------------------------
# plot.py   Layout picture of majvref_core from its GDS
# ------------------------------------------------------------------------------

import argparse
import os

import klayout.lay as lay

# GDS layer, datatype, colour, stipple
LAYERS = [
    (64, 20, 0xB8D0E8, 2),   # nwell
    (65, 20, 0x40B040, 0),   # diffusion
    (65, 44, 0x80D080, 0),   # tap
    (66, 20, 0xE04040, 0),   # poly
    (67, 20, 0xA080E0, 0),   # local interconnect
    (68, 20, 0x4070F0, 0),   # metal1
    (69, 20, 0xF0B030, 0),   # metal2
    (70, 20, 0x30C0C0, 0),   # metal3
    (89, 44, 0xD050A0, 3),   # MIM
    (71, 20, 0x707070, 5),   # metal4
]

parser = argparse.ArgumentParser()
parser.add_argument("--gds", default="build/layout/majvref_core.gds")
parser.add_argument("--out", default="doc/majvref_core_layout.png")
parser.add_argument("--width", type=int, default=900)
arguments = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(arguments.gds, True)
view.clear_layers()
for layer, datatype, colour, stipple in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = stipple
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()

cell = view.active_cellview().cell
box = cell.dbbox()
height = int(arguments.width * box.height() / box.width())
os.makedirs(os.path.dirname(arguments.out), exist_ok=True)
view.save_image(arguments.out, arguments.width, height)
print(f"{arguments.out}: {box.width():.1f} um x {box.height():.1f} um")

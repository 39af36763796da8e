import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# Implants, wells, boundaries and markers cover the devices in one colour
HIDDEN = {(64, 20), (64, 5), (65, 44), (93, 44), (94, 20), (95, 20), (125, 44),
          (235, 4), (81, 4), (81, 23), (81, 53), (78, 44)}

parser = argparse.ArgumentParser(description="Render a drawn block's GDS to doc/CELL.png")
parser.add_argument("cell")
parser.add_argument("--width", type=int, default=900)
args = parser.parse_args()

gds = ROOT / "build" / "layout" / args.cell / f"{args.cell}.gds"
png = ROOT / "doc" / f"{args.cell}.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(gds), True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layout = view.cellview(0).layout()
cell = layout.cell(args.cell)
view.select_cell(cell.cell_index(), 0)
view.max_hier()

for layer in view.each_layer():
    key = (layer.source_layer, layer.source_datatype)
    layer.visible = key not in HIDDEN and layout.find_layer(*key) is not None

box = cell.dbbox()
view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
height = round(args.width * box.height() / box.width())
view.save_image(str(png), args.width, height)
print(f"{png.relative_to(ROOT)}: {args.width} x {height}")

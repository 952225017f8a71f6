# Renders the four drawn blocks side by side into doc/layout_core.png, which is committed.
# klayout -zz -r layout/plot.py -rd out=doc/layout_core.png
import os

import pya

BLOCKS = ("band_bank", "vco_pair", "varactor_pair", "tail_dac")
GAP_UM = 10.0
WIDTH_PX = 1400
HEIGHT_PX = 520

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(here)
out = globals().get("out", os.path.join(root, "doc", "layout_core.png"))

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core_blocks")
x = 0.0
for block in BLOCKS:
    path = os.path.join(root, "build", "gds", f"{block}.gds")
    if not os.path.isfile(path):
        raise SystemExit(f"plot.py: {path} is missing; run make first")
    source = pya.Layout()
    source.read(path)
    cell = source.cell(block)
    if cell is None:
        raise SystemExit(f"plot.py: {path} has no cell {block}")
    target = layout.create_cell(block)
    target.copy_tree(cell)
    box = target.dbbox()
    top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM

view = pya.LayoutView()
path = os.path.join(root, "build", "gds", "core_blocks.gds")
layout.write(path)
view.load_layout(path, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(out, WIDTH_PX, HEIGHT_PX)
print(f"plot.py: wrote {out}")

"""Draws docs/layout.png from the drawn blocks' GDS in build/gds (made by `make layout`).

    $PYTHON_EXE docs/plot_layout.py [build/gds] [docs/layout.png]

The drawn channel (lq_channel, its leaves placed and wired) and lq_bias, which lq_frontend adds
beside it, are placed side by side (bottoms aligned, 10 um apart) with the kit's layer colours;
each cell's name is written under it. This picture is generated: rerun it after `make layout`.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
png = sys.argv[2] if len(sys.argv) > 2 else "docs/layout.png"

blocks = ["lq_channel", "lq_bias"]

out = db.Layout()
out.dbu = 0.001
top = out.create_cell("drawn_blocks")
x = 0
for name in blocks:
    path = os.path.join(gds, name + ".gds")
    if not os.path.exists(path):
        sys.exit("plot_layout.py: %s is missing (run make layout first)" % path)
    src_ly = db.Layout()
    src_ly.read(path)
    c = out.create_cell(name)
    c.copy_tree(src_ly.top_cell())
    b = c.bbox()
    top.insert(db.CellInstArray(c.cell_index(), db.Trans(x - b.left, -b.bottom)))
    top.shapes(out.layer(68, 5)).insert(db.Text(name, db.Trans(x, -3000)))
    x += b.width() + 10000

v = lay.LayoutView()
v.set_config("background-color", "#ffffff")
v.set_config("text-visible", "true")
idx = v.create_layout(True)
v.cellview(idx).layout().assign(out)
v.select_cell(v.cellview(idx).layout().cell("drawn_blocks").cell_index(), idx)
lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech",
                   "sky130A.lyp")
if os.path.exists(lyp):
    v.load_layer_props(lyp)
else:
    v.add_missing_layers()
v.max_hier()
v.zoom_fit()
v.save_image(png, 1200, 1000)
print("plot_layout.py: wrote %s (%s)" % (png, ", ".join(blocks)))

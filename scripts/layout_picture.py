# Layout picture of the op-amp and trim DAC
# Run as: klayout -zz -r scripts/layout_picture.py [-rd out=doc/plots/layout.png]

import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.getcwd()
out = globals().get("out", "doc/plots/layout.png")
cells = ["opamp", "trim_dac"]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Place both cells side by side in one layout
layout = db.Layout()
top = layout.create_cell("opamp_core")
x = 0
for name in cells:
    path = os.path.join(root, "build/layout", name + ".gds")
    if not os.path.exists(path):
        sys.exit(f"layout_picture: no {path}; run the layout script first")
    part = db.Layout()
    part.read(path)
    source = part.cell(name)
    if source is None:
        sys.exit(f"layout_picture: {path} holds no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(source)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    print(f"placed {name}, {box.width():.1f} x {box.height():.1f} um")
    x += box.width() + 20.0

# Draw it with the kit's colours
folder = os.path.join(root, "build/layout")
merged = os.path.join(folder, "opamp_core_picture.gds")
layout.write(merged)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(merged, 0)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(out, 1000, 1400)
print(f"wrote {out}, {os.path.getsize(out) // 1024} kB")

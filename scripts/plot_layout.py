"""Draw the ctle1 layout to docs/plots/ctle1_layout.png.

This script made docs/plots/ctle1_layout.png from build/layout/ctle1.gds (written by `make layout`), with
KLayout's own image export in batch mode and the kit's layer colours (sg13g2.lyp); the PNG's title says so.
Run:  $PYTHON_EXE scripts/plot_layout.py [GDS] [PNG]   (the klayout module; the kit under $PDK_ROOT)
"""
import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "ctle1.gds")
PNG = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "docs", "plots", "ctle1_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.isfile(GDS):
    sys.exit(f"plot_layout: {GDS} is missing (make layout writes it)")
layout = db.Layout()
layout.read(GDS)
tops = [cell for cell in layout.top_cells() if cell.name == "ctle1"]
if not tops:
    sys.exit(f"plot_layout: {GDS} has no top cell ctle1")
top = tops[0]
box = top.dbbox()
commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
title = [f"ctle1 layout, {box.width():.1f} x {box.height():.1f} um ({box.width() * box.height():.0f} um2)",
         f"made by scripts/plot_layout.py from build/layout/ctle1.gds at {commit or 'an unknown commit'}"]
# the title as texts in a layer of its own, in memory only (the GDS is not written back)
text_layer = layout.layer(db.LayerInfo(250, 0, "title"))
for n, line in enumerate(title):
    top.shapes(text_layer).insert(db.DText(line, box.left, box.top + 6.0 - 3.0 * n))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("default-text-size", "2.2")
view.set_config("text-lazy-rendering", "false")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.active_cellview().layout().assign(layout)
view.load_layer_props(LYP)
node = lay.LayerPropertiesNode()
node.source = "250/0"
node.fill_color = node.frame_color = node.text_color = 0x000000
view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_box(db.DBox(box.left - 2, box.bottom - 2, box.right + 2, box.top + 10))
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 900, 1300)
print(f"wrote {os.path.relpath(PNG, ROOT)} ({os.path.getsize(PNG) // 1024} kB) from {os.path.relpath(GDS, ROOT)}")

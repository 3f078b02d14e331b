"""Pictures of the drawn blocks."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Paths from the project root
cell = sys.argv[1]
gds = f"build/layout/{cell}.gds"
png = f"doc/{cell}_layout.png"
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

# Read the block, and lay a tall one on its side so that the picture stays legible
print(f"reading {gds}")
layout = db.Layout()
layout.read(gds)
source = layout.top_cell()
box = source.bbox()
picture = layout.create_cell("picture")
turn = box.height() > 3 * box.width()
picture.insert(db.CellInstArray(source.cell_index(), db.Trans(db.Trans.R90 if turn else db.Trans.R0)))
width, height = (box.height(), box.width()) if turn else (box.width(), box.height())

# Draw with the PDK's layer colours and write the image
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
handle = view.show_layout(layout, False)
view.cellview(handle).cell = picture
properties = os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
scale = 1200 / max(width, height)
view.save_image(png, max(120, round(width * scale)), max(120, round(height * scale)))
print(f"wrote {png}")

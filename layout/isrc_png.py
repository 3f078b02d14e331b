"""Picture of the drawn current sources for docs/isrc_layout.png."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Paths from the project root
gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/isrc.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "docs/isrc_layout.png"
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

# Lay the tall cell on its side so that the picture stays legible
print(f"reading {gds}")
layout = db.Layout()
layout.read(gds)
source = layout.top_cell()
picture = layout.create_cell("picture")
picture.insert(db.CellInstArray(source.cell_index(), db.Trans(db.Trans.R90)))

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
view.save_image(png, 2400, 120)
print(f"wrote {png}")

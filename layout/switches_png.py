"""Picture of the drawn switches for docs/switches_layout.png."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Paths from the project root
gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/switches.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "docs/switches_layout.png"
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

# Read the cell, which is close to square and is shown upright
print(f"reading {gds}")
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()

# Draw with the PDK's layer colours and write the image
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
handle = view.show_layout(layout, False)
view.cellview(handle).cell = top
properties = os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 1200)
print(f"wrote {png}")

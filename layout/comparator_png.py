"""Comparator layout picture"""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
print(f"drawing {gds} into {png}")
view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
view.zoom_fit()
view.save_image(png, 260, 1200)

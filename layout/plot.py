#!/usr/bin/env python3
# Usage: plot.py CELL.gds OUT.png WIDTH HEIGHT
# Renders a drawn cell with KLayout's default layer colours for docs/ (make layout-png).
import sys

import klayout.lay as lay

gds, png, width, height = sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4])
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)

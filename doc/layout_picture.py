#!/usr/bin/env python3
"""Layout picture for the docs (python3 doc/layout_picture.py GDS CELL PNG), in the kit's layer colours."""

import os
import sys

import klayout.lay as lay

gds, cell, png = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 600)

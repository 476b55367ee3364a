#==============================================================================
# layout_picture.py    Picture of a drawn block from its GDS
#==============================================================================
# This script generated doc/ccia_layout.png and doc/averager_layout.png.
# Run by `make core-picture` and `make averager-picture`.

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = 520

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                                   "klayout", "tech", "sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)

# run as: klayout -zz -r turlix/layout/picture.py -rd gds=FILE -rd out=FILE.png
import os
import sys

import klayout.lay as lay

sys.path.insert(0, os.getcwd())

from turlix.layout import kit

WIDTH = 1600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.load_layer_props(os.path.join(kit.klayout_path(), "tech", "sg13g2.lyp"))
view.max_hier()
box = view.cellview(0).cell.dbbox().enlarged(5, 5)
height = max(1, round(WIDTH * box.height() / box.width()))
view.save_image_with_options(out, WIDTH, height, 0, 1, 0, box, False)

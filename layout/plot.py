import os

import klayout.db as db
import klayout.lay as lay

LAYOUT = "build/layout/la_core.gds"
PICTURE = "doc/la_core_layout.png"
WIDTH = 1000

view = lay.LayoutView()
view.load_layout(LAYOUT, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# frame the block with a small margin, at its own aspect ratio
box = view.active_cellview().cell.dbbox().enlarged(db.DVector(2.0, 2.0))
view.zoom_box(box)
height = round(WIDTH * box.height() / box.width())
view.save_image(PICTURE, WIDTH, height)

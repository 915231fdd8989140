# Layout pictures
import os

import pya

SOURCE = os.environ.get("LAYOUT_DIR", "build/layout")
TARGET = os.environ.get("PICTURE_DIR", "doc")
CELLS = ["comla_drv", "comla_out"]
WIDTH = 1400

for name in CELLS:
    # Open the cell with the kit's layer colours
    view = pya.LayoutView()
    view.set_config("grid-visible", "false")
    view.load_layout(os.path.join(SOURCE, f"{name}.gds"), "sg13g2", False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()

    # Draw at a fixed width, with the height following the cell
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()) + 40)
    path = os.path.join(TARGET, f"layout_{name}.png")
    view.save_image(path, WIDTH, height)
    print(f"{name}: {path}, {os.path.getsize(path) // 1024} kB")

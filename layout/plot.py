# Block plots
import os
import sys

import pya

cells = ["tid_sensors", "pad_pair", "kelvin_mux"]
layer_file = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
os.makedirs("doc/img", exist_ok=True)

for cell in cells:
    gds = f"build/layout/{cell}.gds"
    if not os.path.exists(gds):
        sys.exit(f"plot: {gds} is missing, run make layout first")

    # load with the PDK's layer colours, every level shown
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_file)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # keep the aspect ratio, 1000 pixels on the long side
    box = view.active_cellview().cell.dbbox()
    scale = 1000.0 / max(box.width(), box.height())
    width = max(int(box.width() * scale), 200)
    height = max(int(box.height() * scale), 200)
    png = f"doc/img/{cell}.png"
    view.save_image(png, width, height)
    print(f"plot: {png} {width} x {height}, {os.path.getsize(png) // 1024} kB")

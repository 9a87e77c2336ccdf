"""Writes a PNG of rf_col in the kit's layer colours."""

import os

import pya

TECH = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
HEIGHT = 1400

source = globals().get("gds", "build/gds/rf_col.gds")
target = globals().get("png", "doc/rf_col.png")
if not os.path.isfile(source):
    raise SystemExit(f"plot_col: no layout at {source}")

view = pya.LayoutView()
view.load_layout(source, False)
view.load_layer_props(TECH)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = max(200, int(HEIGHT * box.width() / box.height()))
view.save_image(target, width, HEIGHT)
print(f"{target}: {width} x {HEIGHT} px, {os.path.getsize(target)} bytes")

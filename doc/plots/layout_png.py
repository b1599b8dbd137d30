"""Draws a layout view into a PNG.

Usage: klayout -zz -rd gds=GDS -rd png=PNG [-rd width=PIXELS] [-rd region=X1,Y1,X2,Y2]
       -r doc/plots/layout_png.py
"""

import os

import pya

gds = globals().get("gds")
png = globals().get("png")
width = int(globals().get("width", "900"))
if not gds or not png:
    raise SystemExit("layout_png.py needs -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    raise SystemExit(f"no layout file {gds}")

props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
if "region" in globals():
    x1, y1, x2, y2 = (float(v) for v in region.split(","))
    box = pya.DBox(x1, y1, x2, y2)
    view.zoom_box(box)

height = max(200, int(width * box.height() / box.width())) if box.width() > 0 else width
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")

# Renders a GDS to a PNG with the kit's layer colours.
#   klayout -zz -r layout/render.py -rd gds=build/gds/drv_out.gds -rd png=doc/drv_out_layout.png
#   optional: -rd box=x1,y1,x2,y2 (um) to zoom, -rd width=1600
import os
import pya

gds, png = globals()["gds"], globals()["png"]
width = int(globals().get("width", "1600"))
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
if globals().get("box"):
    x1, y1, x2, y2 = (float(v) for v in globals()["box"].split(","))
    bb = pya.DBox(x1, y1, x2, y2)
else:
    bb = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
height = max(200, int(width * bb.height() / bb.width()))
view.resize(width, height)
view.zoom_box(bb)
view.save_image(png, width, height)
print("render: wrote", png, width, "x", height)

# PNG of the drawn core (KLayout): klayout -zz -r layout/core_png.py -rd gds=... -rd png=...
#   [-rd box=x1,y1,x2,y2] [-rd width=N] [-rd cuts=1 (contacts and vias shown too)]
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (31, 0)}
if globals().get("cuts", "0") == "1":
    shown |= {(6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    if (lp.source_layer, lp.source_datatype) not in shown:
        lp.visible = False
    it.next()
if "box" in globals():
    x1, y1, x2, y2 = [float(v) for v in box.split(",")]
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
w = int(globals().get("width", "1400"))
view.save_image(png, w, int(w * float(globals().get("aspect", "0.36"))))

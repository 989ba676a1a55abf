import os
import pya

tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(tech, "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
if "box" in globals() and box:
    x1, y1, x2, y2 = (float(v) for v in box.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
width = int(globals().get("width", 800))
height = int(globals().get("height", 800))
view.save_image(png, width, height)

# Layout picture
import os
import pya

# Options from klayout -rd: gds, png, box (x1,y1,x2,y2 in um) and width (pixels)
gds = globals().get("gds") or "build/layout/sar_dac.gds"
png = globals().get("png") or "doc/sar_dac_layout.png"
width = int(globals().get("width") or 800)
window = globals().get("box")

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Frame the whole cell or the window asked for
if window:
    x1, y1, x2, y2 = (float(value) for value in window.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
print(f"writing {png}, {width} by {height} pixels")
view.save_image(png, width, height)

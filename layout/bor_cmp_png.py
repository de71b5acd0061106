# bor_cmp layout picture
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build/layout/bor_cmp.gds")
png = os.path.join(root, "build/layout/bor_cmp.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(layers):
    view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Keep the picture small enough for the documentation.
view.save_image(png, 1000, 360)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")

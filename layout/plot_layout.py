# Renders the drawn column to a PNG: klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG
import os
import pya

if not os.environ.get("PDK_ROOT"):
    raise SystemExit("plot_layout.py: PDK_ROOT is not set; it must name the folder that holds sky130A")
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
if os.path.isfile(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(png, 520, 1240)

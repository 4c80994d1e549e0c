# Generates doc/plots/int1_core_layout.png from build/gds/int1_core.gds:
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_int1_core.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "int1_core.gds")
PNG = os.path.join(ROOT, "doc", "plots", "int1_core_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# wells, diffusion, poly and the five metals; markers and implants only clutter the picture
shown = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (128, 0)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    info = view.cellview(0).layout().get_info(props.layer_index()) if props.layer_index() >= 0 else None
    props.visible = info is not None and (info.layer, info.datatype) in shown
    view.set_layer_properties(it, props)
    it.next()

os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 560, 1100)
print(f"wrote {PNG}")

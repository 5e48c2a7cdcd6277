import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GDS = os.path.join(ROOT, "build", "layout", "ring_core.gds")
PNG = os.path.join(ROOT, "doc", "plots", "ring_core_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(GDS):
    sys.exit("draw_layout: %s is missing, run make layout first" % GDS)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.max_hier()

# implants and cuts hidden, so wells, diffusion, poly and metals read
hidden = {(93, 44), (94, 20), (95, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (125, 44), (86, 20),
          (235, 4), (70, 16)}
layout = view.cellview(0).layout()
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
    if info is None or (info.layer, info.datatype) in hidden:
        props.visible = False
        view.set_layer_properties(iterator, props)
    iterator.next()

view.zoom_fit()
view.save_image(PNG, 900, 1300)
print("draw_layout: wrote", PNG)

# ---------------------------------------------------------------------------
# plot.py  A picture of the threshold array's GDS, for doc/
# ---------------------------------------------------------------------------
# klayout -zz -r layout/plot.py -rd gds=build/layout/threshold_array.gds \
#         -rd png=doc/threshold_array_layout.png        (make layout-plot)

import os
import pya

gds = globals().get("gds", "build/layout/threshold_array.gds")
png = globals().get("png", "doc/threshold_array_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Diffusion, taps, poly, li and the three metals; implants and cuts would hide them.
SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (64, 20)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
layout = view.active_cellview().layout()
for props in view.each_layer():
    info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
    props.visible = bool(info) and (info.layer, info.datatype) in SHOWN
view.zoom_fit()
view.save_image(png, 900, 820)
print(f"wrote {png}")

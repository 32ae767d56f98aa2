# Generates doc/figures/layout_{cell}.png from build/layout/{cell}.gds.
# Run by klayout -zz -r layout/figures.py, because pya.LayoutView needs the application.
import os

import pya

CELLS = ["fs_ota", "fs_trte", "fs_comp"]
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (50, 0), (67, 0), (126, 0), (128, 0)}
SIDE = 800  # pixels on the longer side

for name in CELLS:
    gds = f"build/layout/{name}.gds"
    if not os.path.exists(gds):
        raise SystemExit(f"figures: {gds} is missing, run make layout first")
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # drawing layers only
    shown = view.begin_layers()
    while not shown.at_end():
        properties = shown.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(shown, properties)
        shown.next()

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    scale = SIDE / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(f"doc/figures/layout_{name}.png", width, height)

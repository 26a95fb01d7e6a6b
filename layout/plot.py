# ============================================================================
# plot.py  PNG of the drawn core from its GDS
# ============================================================================

import os
import sys

import klayout.lay as lay

# nwell, diffusion, tap, poly, poly resistor, local interconnect, metals 1
# to 5 and the MIM
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20),
         (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def main(gds, png, width=480):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(properties):
        sys.exit(f"plot: no layer properties at {properties}")
    view.load_layer_props(properties)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])

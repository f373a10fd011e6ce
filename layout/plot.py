# ---------------------------------------------------------------------------
# plot.py  PNG of the drawn reference network
# ---------------------------------------------------------------------------
"""python layout/plot.py GDS PNG: the layout with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# drawing layers only: wells, diffusion, poly, resistor marker, metals 1-5
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (72, 20), (95, 20)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 840)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

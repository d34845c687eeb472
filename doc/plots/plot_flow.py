"""Writes antil_cal_routed.png from the final GDS of the calibration logic that `make flow` leaves.

    $PYTHON_EXE doc/plots/plot_flow.py FINAL_GDS doc/plots/antil_cal_routed.png

FINAL_GDS is build/flow/results/ihp-sg13g2/antil_cal/base/6_final.gds after `make flow`. The committed
antil_cal_routed.png comes from the flow bench of the whole CI run.
"""

import os
import sys

import klayout.lay as lay

SIZE = 700

# metals and the placement boundary, so the routing is not buried under the cells' devices
METALS = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}
BOUNDARY = (189, 4)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_flow.py FINAL_GDS PNG")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.exists(gds):
        sys.exit(f"{gds}: not built, run make flow")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        layer = (properties.source_layer, properties.source_datatype)
        visible = layer in METALS or layer == BOUNDARY
        properties.visible = visible
        properties.dither_pattern = 0 if layer in METALS else 1
        shown += visible
        layers.next()
    if shown < len(METALS) + 1:
        sys.exit(f"{gds}: the layer properties of the kit lack some of the metal layers")
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, SIZE, SIZE)


if __name__ == "__main__":
    main()

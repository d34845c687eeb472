"""Writes core_layout.png from the GDS that `make layout` builds.

    $PYTHON_EXE doc/plots/plot_layout.py build/layout/antil_core.gds doc/plots/core_layout.png
"""

import os
import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.exists(gds):
        sys.exit(f"{gds}: not built, run make layout")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, 900, 1100)


if __name__ == "__main__":
    main()

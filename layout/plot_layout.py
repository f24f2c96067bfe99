#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  drawn vco as a small PNG, rendered by KLayout
# ------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/plot_layout.py build/layout/vco.gds doc/plots/vco_layout.png"""
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    gds, png = sys.argv[1:]
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 760)


if __name__ == "__main__":
    main()

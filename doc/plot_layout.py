# ------------------------------------------------------------------
# plot_layout.py
# PNG views of the drawn cells from their GDS
# ------------------------------------------------------------------
"""Writes doc/plots/layout_CELL.png for each GDS given, in the kit's colours.

    $PYTHON_EXE doc/plot_layout.py build/gds/hpf.gds
"""
import os
import sys

import klayout.lay as lay

PDK_ROOT   = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS     = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
OUT        = os.path.join(os.path.dirname(os.path.abspath(__file__)), "plots")
WIDTH_PX   = 800
HEIGHT_PX  = 800


def plot(path):
    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    name = os.path.splitext(os.path.basename(path))[0]
    target = os.path.join(OUT, f"layout_{name}.png")
    view.save_image(target, WIDTH_PX, HEIGHT_PX)
    print(target)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: plot_layout.py GDS [GDS ...]")
    for gds in sys.argv[1:]:
        plot(gds)

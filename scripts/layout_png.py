# =============================================================================
# layout_png.py   Picture of the drawn integ1 for the datasheet
# =============================================================================
# Run with $PYTHON_EXE after make layout:
#   $PYTHON_EXE scripts/layout_png.py build/layout/integ1.gds doc/integ1_layout.png

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 900, 700


def main(gds, png):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(gds):
        print(f"Error: {gds} not found; run make layout first")
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: layout_png.py LAYOUT.gds OUT.png")
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))

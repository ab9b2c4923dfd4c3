# -----------------------------------------------------------------------------
# plot.py   PNG of the drawn prescaler from its GDS
# -----------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"error: {gds} not found, run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 1200, 560)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:3])

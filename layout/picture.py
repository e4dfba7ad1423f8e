# Picture of a drawn cell
# Generates doc/layout.png from the GDS that `make layout` writes (run `make picture`).

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 900, 700


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: picture.py CELL.gds OUT.png")
    gds, png = argv
    if not os.path.isfile(gds):
        sys.exit(f"picture: no layout {gds}; run make layout first")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # load the cell with the kit's layer colours
    print(f"picture: drawing {gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, WIDTH, HEIGHT)
    print(f"picture: wrote {png}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])

"""Layout picture from a GDS file"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(argv):
    if len(argv) != 5:
        print("usage: picture.py LAYOUT.gds PICTURE.png WIDTH HEIGHT", file=sys.stderr)
        return 2
    gds, png, width, height = argv[1], argv[2], int(argv[3]), int(argv[4])
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"picture.py: wrote {png} ({width} x {height}) from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

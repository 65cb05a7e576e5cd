"""Picture of a drawn cell with the kit's layer colours"""

import argparse
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--height", type=int, default=1000)
    args = parser.parse_args(argv)
    for path in (args.gds, LAYERS):
        if not os.path.isfile(path):
            print(f"plot: {path} not found", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"plot: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

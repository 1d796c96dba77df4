# Core layout picture
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/picture.py")
    parser.add_argument("gds", nargs="?", default="build/layout/core.gds")
    parser.add_argument("png", nargs="?", default="doc/layout-core.png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args(argv)

    gds = Path(args.gds)
    if not gds.is_file():
        print(f"picture: {gds} is missing (make layout draws it)", file=sys.stderr)
        return 1
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))/"ihp-sg13g2"/"libs.tech"/"klayout"/"tech"/"sg13g2.lyp"
    if not colours.is_file():
        print(f"picture: the kit's layer properties {colours} are missing", file=sys.stderr)
        return 1

    # draw every level of the hierarchy in the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(colours))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width*box.height()/box.width()))
    view.save_image(args.png, args.width, height)
    print(f"picture: wrote {args.png}, {args.width} x {height} pixels, from {gds}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Picture of the routed controller: its GDS from the OpenROAD flow in the kit's layer colours.

    $PYTHON_EXE flow/layout_png.py build/flow/orfs/results/ihp-sg13g2/sar_ctrl/base/6_final.gds doc/sar_ctrl.png
"""

import argparse
import os
import sys

import klayout.lay as lay

LIMIT_BYTES = 200_000


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=700, help="width and height in pixels")
    args = parser.parse_args()

    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    for path in (args.gds, lyp):
        if not os.path.isfile(path):
            sys.exit(f"layout_png: no {path}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)

    size = os.path.getsize(args.png)
    if size > LIMIT_BYTES:
        os.remove(args.png)
        sys.exit(f"layout_png: {args.png} would take {size} bytes, over {LIMIT_BYTES}; give a smaller --size")
    print(f"wrote {args.png} ({size} bytes)")


if __name__ == "__main__":
    main()

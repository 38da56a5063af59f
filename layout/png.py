#!/usr/bin/env python3
"""Picture of a drawn block: its GDS rendered by KLayout with the kit's layer colours.

    $PYTHON_EXE layout/png.py build/layout/BLOCK.gds doc/BLOCK.png
"""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: png.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1:]
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 1000)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()

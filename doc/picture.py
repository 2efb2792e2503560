"""Draws doc/vdba_sky130.png from build/sky130/vdba.gds with KLayout's default layer colours."""
import sys

import klayout.lay as lay


def main(gds, png, width=1600, height=920):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])

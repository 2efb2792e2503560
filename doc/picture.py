"""Draws doc/vdba_sky130.png from build/sky130/vdba.gds with KLayout's default layer colours."""
import sys

import klayout.lay as lay


def main(gds, png, height=1400):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    width = max(400, int(height * box.width() / box.height()) + 80)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])

"""Renders a GDS to a small PNG with KLayout's own layer colours."""

import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 1200)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

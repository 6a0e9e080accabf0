"""Picture of a drawn cell."""

import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 640)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()

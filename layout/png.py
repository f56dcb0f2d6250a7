# ------------------------------------------------------------------------------
# png.py   picture of a drawn block for the documents
# ------------------------------------------------------------------------------

import sys

import klayout.lay as lay

from kit import ROOT, TECH


def main():
    gds, png = sys.argv[1:3]
    view = lay.LayoutView()
    view.load_layout(str(ROOT / gds), True)
    view.load_layer_props(str(TECH / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image(str(ROOT / png), 720, 656)
    return 0


if __name__ == "__main__":
    sys.exit(main())

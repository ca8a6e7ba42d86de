"""A small PNG of a drawn cell, in the kit's layer colours, for the docs.

    python3 layout/layout_png.py IN.gds OUT.png [WIDTH]

Runs KLayout's layout view without a display (the klayout module); texts are hidden.
"""
import sys

import klayout.db as db
import klayout.lay as lay

LYP = "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    import os
    width = int(argv[3]) if len(argv) == 4 else 1400
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(argv[1], True)
    view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + LYP)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"layout_png: {argv[1]} has an empty top cell")
    view.zoom_box(box.enlarged(2, 2))
    height = max(100, round(width * (box.height() + 4) / (box.width() + 4)))
    view.save_image(argv[2], width, height)
    print(f"layout_png: {argv[2]} ({width} x {height}), {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)

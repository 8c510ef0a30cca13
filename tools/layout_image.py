"""Layout picture for the datasheet"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: layout_image.py GDS PNG HEIGHT_PIXELS")
    gds, png, height = Path(sys.argv[1]), Path(sys.argv[2]), int(sys.argv[3])
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    for path in (gds, properties):
        if not path.is_file():
            sys.exit(f"layout_image: {path} is missing")

    # Open the layout with the kit's colours, every level shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # Render exactly the top cell's box, so the caller can put it on a micrometre scale
    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    width = max(1, round(height * box.width() / box.height()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(box), False)
    print(f"box {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")


if __name__ == "__main__":
    main()

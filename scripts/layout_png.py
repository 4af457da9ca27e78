#!/usr/bin/env python3
# Layout pictures for the documents
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 700


def draw(gds, png):
    # Load the GDS with the kit's layer colours and fit it to the picture
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.save_image(str(png), WIDTH, height)
    print(f"{png}: {WIDTH} x {height} pixels from {gds}")


def main():
    if len(sys.argv) < 3 or len(sys.argv) % 2 == 0:
        sys.exit("usage: layout_png.py GDS PNG [GDS PNG ...]")
    for gds, png in zip(sys.argv[1::2], sys.argv[2::2]):
        if not Path(gds).is_file():
            sys.exit(f"error: no layout {gds}; run make layout first")
        draw(gds, png)


if __name__ == "__main__":
    main()

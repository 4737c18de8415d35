"""PNG of a drawn cell in the kit's layer colours: python3 layout/plot_layout.py GDS PNG [WIDTH HEIGHT] (make layout-png)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png, width=520, height=900):
    if not Path(gds).is_file():
        print(f"error: {gds}: no such layout", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3], *map(int, sys.argv[3:5])))

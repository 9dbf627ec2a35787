import os
import sys
from pathlib import Path

import klayout.lay as lay

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 640, 640)


if __name__ == "__main__":
    if len(sys.argv) != 3 or not Path(sys.argv[1]).is_file():
        sys.exit("usage: render.py ROUTED_GDS PNG")
    render(sys.argv[1], sys.argv[2])

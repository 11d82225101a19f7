#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# marker layers hidden, so the devices and straps show
HIDDEN = {(75, 20), (93, 44), (94, 20), (95, 20)}


def render(gds, png, width=1600):
    if not Path(gds).is_file():
        raise FileNotFoundError(gds)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    layout = view.active_cellview().layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is None or (info.layer, info.datatype) in HIDDEN:
            node.visible = False
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    return box.width() * box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a GDS as a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    area = render(args.gds, args.png)
    print(f"{args.png}: cell area {area:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())

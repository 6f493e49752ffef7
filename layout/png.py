"""Writes doc/layout.png, a small view of the drawn IP, from build/gds/swaref.gds."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

# Layers shown, with the kit's colours; implants, contacts and markers stay hidden
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/swaref.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png")
    if not gds.is_file():
        print(f"png: {gds} not found, run make layout first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                                       "klayout", "tech", "sky130A.lyp"))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(str(png), 700, 780)
    return 0


if __name__ == "__main__":
    sys.exit(main())

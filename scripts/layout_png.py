"""Renders build/tahboost_core.gds into doc/tahboost_core.png (`make layout-png`)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "tahboost_core.gds"
PNG = ROOT / "doc" / "tahboost_core.png"
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 1600


def main():
    if not GDS.is_file():
        sys.exit(f"{GDS}: no layout, run make layout first")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"{LAYER_PROPERTIES}: layer colours of the PDK not found")

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(str(PNG), WIDTH, height, 0, 0, 0, box, False)
    print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()

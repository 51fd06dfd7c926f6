"""Renders build/CELL.gds into doc/CELL.png for each drawn cell named (`make layout-png`)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 1600


def render(cell):
    gds = ROOT / "build" / f"{cell}.gds"
    png = ROOT / "doc" / f"{cell}.png"
    if not gds.is_file():
        sys.exit(f"{gds}: no layout, run make layout-gds first")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"{LAYER_PROPERTIES}: layer colours of the PDK not found")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(str(png), WIDTH, height, 0, 0, 0, box, False)
    print(f"wrote {png.relative_to(ROOT)}, {png.stat().st_size // 1024} kB")


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: layout_png.py CELL ...")
    for cell in sys.argv[1:]:
        render(cell)


if __name__ == "__main__":
    main()

"""Plots of the drawn cells for doc/layout.png and doc/layout_output.png.

Usage: plot_layout.py [CELL ...], every drawn cell when none is named.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# picture and size in pixels of each cell
PLOTS = {
    "elvnr_core": ("layout.png", (640, 1000)),
    "elvnr_output": ("layout_output.png", (900, 660)),
}


def plot(cell):
    name, size = PLOTS[cell]
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    png = ROOT / "doc" / name
    if not gds.exists():
        sys.exit(f"plot_layout: {gds.relative_to(ROOT)} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *size)
    print(f"wrote {png.relative_to(ROOT)}")


def main():
    cells = sys.argv[1:] or list(PLOTS)
    unknown = [cell for cell in cells if cell not in PLOTS]
    if unknown:
        sys.exit(f"plot_layout: no plot for {', '.join(unknown)}; cells are {', '.join(PLOTS)}")
    for cell in cells:
        plot(cell)


if __name__ == "__main__":
    main()

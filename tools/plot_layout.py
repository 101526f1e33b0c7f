"""Plot of the drawn core for doc/layout.png."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "elvnr_core.gds"
PNG = ROOT / "doc" / "layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
SIZE = (640, 1000)


def main():
    if not GDS.exists():
        sys.exit(f"plot_layout: {GDS.relative_to(ROOT)} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), *SIZE)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

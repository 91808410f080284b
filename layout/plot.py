# ------------------------------------------------------------------
# plot.py  PNG of a drawn cell for the datasheet
# ------------------------------------------------------------------

# Usage: $PYTHON_EXE layout/plot.py [GDS] [PNG], by default the comparator

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 900        # pixels, the height follows the cell

# Markers and implants hide the devices at this scale.
HIDDEN = {(14, 0), (31, 0), (32, 0), (40, 0), (51, 0)}


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/comparator.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/plots/comparator_layout.png"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))

    # drawn layers only
    for layer in view.each_layer():
        source = layer.source_layer, layer.source_datatype
        if source in HIDDEN:
            layer.visible = False

    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(str(png), WIDTH, height)
    print(f"plot.py: wrote {png} ({WIDTH} x {height} px) from {gds}")


if __name__ == "__main__":
    main()

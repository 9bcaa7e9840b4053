"""Draws doc/layout.png of the core and doc/macro.png of the whole source from their built GDS (make layout-png)."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# LAYERS SHOWN
# Implants, wells and pin texts hide the devices at this size, so only the
# conductors and the MIM are drawn.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(gds=ROOT / "build/gds/tio_core.gds", png=ROOT / "doc/layout.png", width=900):
    if not Path(gds).is_file():
        sys.exit(f"layout_png: {gds} is not built (make layout)")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(str(png), width, height)
    print(f"layout_png: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main()
    main(ROOT / "build/gds/qosc.gds", ROOT / "doc/macro.png")

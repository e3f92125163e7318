# Core layout picture

# Run with a Python that has the klayout module ($PYTHON_EXE here):
#   $PYTHON_EXE layout/plot.py [build/gds/core_front.gds] [doc/core.png]
# It draws the metals, the MIM and the active areas in the kit's colours.
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (31, 0)}


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "core_front.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "core.png"

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "sg13g2.lyp"))
    view.max_hier()

    # Show only the layers that tell the floorplan
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # Write a picture that keeps the aspect of the cell
    box = view.active_cellview().cell.dbbox()
    height = 1000
    width = int(height * box.width() / box.height())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"plot: wrote {png.relative_to(ROOT) if png.is_relative_to(ROOT) else png}, {width} x {height} px")


if __name__ == "__main__":
    main()

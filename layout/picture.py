# ==============================================================================
# picture.py  PNG of a drawn cell for the datasheet
# ==============================================================================

# Run with the Python that carries the klayout module ($PYTHON_EXE):
#   picture.py GDS CELL PNG
# The picture is generated, so the datasheet names this script and the run beside it.

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, cell, png):
    if not Path(gds).is_file():
        sys.exit(f"picture: no layout at {gds}")
    if not LAYERS.is_file():
        sys.exit(f"picture: no layer properties at {LAYERS}")
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"picture: {gds} holds no cell {cell}")

    # Height follows the cell's aspect, so the picture keeps its proportions
    box = top.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, WIDTH, height)
    print(f"picture: {png}, {box.width():.1f} x {box.height():.1f} um, {WIDTH} x {height} pixels")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: picture.py GDS CELL PNG")
    main(*sys.argv[1:])

"""Render a drawn cell to a small PNG with the kit's layer colours

    $PYTHON_EXE scripts/layout_png.py GDS CELL PNG [WIDTH]      (or: make pictures)

Uses KLayout's LayoutView without a window, the kit's layer properties (sg13g2.lyp) and the
cell's whole hierarchy. Exits 2 when the file or the cell is missing, so a picture is never made
of nothing.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: layout_png.py GDS CELL PNG [WIDTH]", file=sys.stderr)
        return 2
    gds, cell_name, png = argv[1:4]
    width = int(argv[4]) if len(argv) == 5 else 800
    if not os.path.isfile(gds):
        print(f"layout_png: no such file: {gds}", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        print(f"layout_png: {gds} has no cell {cell_name}", file=sys.stderr)
        return 2
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                       "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.active_cellview().cell_name = cell_name
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    else:
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"layout_png: wrote {png}, {width} x {height} pixels, cell {box.width():.1f} x "
          f"{box.height():.1f} um")
    del index
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

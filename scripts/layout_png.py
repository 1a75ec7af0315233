"""Render one cell of a GDS file to a small PNG with the kit's layer colours (KLayout LayoutView).

    $PYTHON_EXE scripts/layout_png.py GDS CELL OUT.png [WIDTH]
"""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) < 4:
        raise SystemExit("usage: layout_png.py GDS CELL OUT.png [WIDTH]")
    gds, cell, out = sys.argv[1:4]
    width = int(sys.argv[4]) if len(sys.argv) > 4 else 900
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                       "sg13g2.lyp")
    view.load_layer_props(lyp)
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"layout_png: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(top.dbbox().enlarged(1.0, 1.0))
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(out, width, height)
    print(f"layout_png: wrote {out} ({width} x {height})")


if __name__ == "__main__":
    main()

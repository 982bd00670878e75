import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 900


def render(gds, png, cell=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.3")
    view.load_layout(gds, True)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    layout = view.active_cellview().layout()
    if cell:
        top = layout.cell(cell)
    else:
        top = max(layout.top_cells(), key=lambda c: c.dbbox().area())
    view.active_cellview().cell = top
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-3)))
    view.save_image_with_options(png, WIDTH, min(height, 1400), 0, 0, 0,
                                 db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: render.py CELL.gds OUT.png [CELL]")
    render(*sys.argv[1:])

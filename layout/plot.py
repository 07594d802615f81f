"""plot: the layout pictures in doc/ (klayout -zz -r layout/plot.py)"""

# The pictures are generated from build/gds/; run `make plot` after `make layout` to renew them.
# doc/am_array_layout.png: the unit array. doc/am_blocks_layout.png: the drawn drivers, clamps
# and rail at one scale, from the top: am_pdclamp, then am_lpark and am_lsel side by side, then
# am_selrail.

import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
# drawn layers shown: Activ, GatPoly, NWell, Metal1 to Metal5 (the plate and straps), TopMetal1
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)}
GAP = 10000          # between blocks in the picture, nm
ROWS = [["am_pdclamp"], ["am_lpark", "am_lsel"], ["am_selrail"]]


def save(layout, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, True)
    view.load_layer_props(LYP)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"plot.py: wrote {png}, {os.path.getsize(png)} bytes")


def read(path):
    if not os.path.isfile(path):
        raise SystemExit(f"plot.py: there is no {path}; run make layout")
    layout = db.Layout()
    layout.read(path)
    return layout


def blocks():
    """The small blocks copied into one layout, placed row by row from the top."""
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell("am_blocks")
    y = 0
    for names in ROWS:
        x, height = 0, 0
        for name in names:
            source = read(os.path.join(GDS, f"{name}.gds"))
            cell = out.create_cell(name)
            cell.copy_tree(source.top_cell())
            box = cell.bbox()
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, y - box.top)))
            x += box.width() + GAP
            height = max(height, box.height())
        y -= height + GAP
    return out


# array, as before
save(read(os.path.join(GDS, "am_array.gds")), os.path.join(ROOT, "doc", "am_array_layout.png"), 1400, 620)
save(blocks(), os.path.join(ROOT, "doc", "am_blocks_layout.png"), 1000, 800)

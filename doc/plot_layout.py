# -----------------------------------------------------------------------------
# plot_layout.py    Picture of abutted group strips for the documents
# -----------------------------------------------------------------------------
"""$PYTHON_EXE doc/plot_layout.py PICTURE.png LAYOUT.gds [LAYOUT.gds ...]"""

import sys

import klayout.db as db
import klayout.lay as lay

# implants, markers and the MIM layer drawn over everything
HIDDEN = {(93, 44), (94, 20), (95, 20), (81, 23), (235, 4), (64, 5), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}
HEIGHT = 900


def abut(paths):
    """One layout with each file's top cell placed to the right of the last."""
    layout = db.Layout()
    tops = []
    for path in paths:
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(path)
        new = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
        if len(new) != 1:
            raise ValueError(f"{path}: expected one new top cell, found {len(new)}")
        tops.append(new[0])
    row = layout.create_cell("strips")
    x = 0.0
    for cell in tops:
        box = cell.dbbox()
        row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, 0)))
        x += box.width()
    return layout


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    picture, paths = argv[0], argv[1:]
    layout = abut(paths)
    view = lay.LayoutView()
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = "strips"
    view.add_missing_layers()
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    width = max(200, round(HEIGHT * box.width() / box.height()))
    view.save_image_with_options(picture, width, HEIGHT, 0, 0, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

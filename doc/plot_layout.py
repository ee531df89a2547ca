# -----------------------------------------------------------------------------
# plot_layout.py    Picture of a GDS layout for the documents
# -----------------------------------------------------------------------------
"""$PYTHON_EXE doc/plot_layout.py LAYOUT.gds PICTURE.png [HEIGHT]"""

import sys

import klayout.lay as lay

# implants, markers and the MIM layer drawn over everything
HIDDEN = {(93, 44), (94, 20), (95, 20), (81, 23), (235, 4), (64, 5), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    layout, picture = argv[:2]
    height = int(argv[2]) if len(argv) == 3 else 900

    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    width = max(200, round(height * box.width() / box.height()))
    view.save_image_with_options(picture, width, height, 0, 0, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

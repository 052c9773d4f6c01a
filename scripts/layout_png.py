#!/usr/bin/env python3
"""Draw a built layout as a small PNG for the datasheet, in the kit's layer colours.

    $PYTHON_EXE scripts/layout_png.py build/gds/CELL.gds doc/layout_CELL.png [WIDTH]

WIDTH is in pixels (600 by default); the height follows the cell's aspect ratio. Every level of
the hierarchy is drawn, each layer in the colour and stipple of the kit's KLayout layer file, on
a white background. Prints the layers drawn with their colours, for the figure's caption.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 600

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(lyp)
    view.add_missing_layers()
    view.max_hier()

    # only the layers that hold shapes, so the caption lists what is drawn
    layout = view.active_cellview().layout()
    top = view.active_cellview().cell
    used = {(layout.get_info(i).layer, layout.get_info(i).datatype)
            for i in layout.layer_indexes() if not top.bbox_per_layer(i).empty()}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in used
        if node.visible:
            print(f"{node.name or key}: #{node.fill_color & 0xffffff:06x}")
        it.next()

    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image_with_options(png, width, height, 0, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv)

"""Draws GDS cells side by side at one scale, each named below: plot_layout.py PNG GDS..."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000
NAME_LAYER = db.LayerInfo(255, 0)


def combine(paths):
    """One layout holding every file's top cell in a row, bottoms aligned, with its name below."""
    layout = db.Layout()
    top = layout.create_cell("drawn_cells")
    cells = []
    for path in paths:
        source = db.Layout()
        source.read(path)
        copy = layout.create_cell(source.top_cell().name)
        copy.copy_tree(source.top_cell())
        cells.append(copy)
    tallest = max(cell.dbbox().height() for cell in cells)

    # name height and gaps scale with the tallest cell
    height = 0.035 * tallest
    generator = db.TextGenerator.default_generator()
    names = layout.layer(NAME_LAYER)
    x = 0.0
    for cell in cells:
        box = cell.dbbox()
        text = generator.text(cell.name, layout.dbu, height / 0.8)
        width = max(box.width(), text.bbox().width() * layout.dbu)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x + (width - box.width()) / 2 - box.left, -box.bottom)))
        shift = db.DVector(x + (width - text.bbox().width() * layout.dbu) / 2, -2.2 * height)
        top.shapes(names).insert(text.transformed(db.DCplxTrans(1, 0, False, shift).to_itrans(layout.dbu)))
        x += width + 2 * height
    return layout, top


def main():
    png, paths = sys.argv[1], sys.argv[2:]
    layout, top = combine(paths)
    box = top.dbbox()
    height = int(WIDTH * box.height() / box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    name = lay.LayerPropertiesNode()
    name.source = f"{NAME_LAYER.layer}/{NAME_LAYER.datatype}@1"
    name.fill_color = name.frame_color = 0x000000
    name.dither_pattern = 0
    view.insert_layer(view.end_layers(), name)
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main()

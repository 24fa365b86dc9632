#!/usr/bin/env python3
# Picture of a GDS cell, rendered headless by KLayout's LayoutView

import argparse
import pathlib

import klayout.db as db
import klayout.lay as lay

# Layer, colour, and whether it is drawn filled; later entries lie on top
STYLE = [
    ((64, 20), 0x9ecae1, False),
    ((65, 20), 0x31a354, True),
    ((65, 44), 0x74c476, True),
    ((66, 20), 0xe6550d, True),
    ((66, 13), 0x8c2d04, True),
    ((86, 20), 0xfdae6b, False),
    ((67, 20), 0x756bb1, False),
    ((68, 20), 0x3182bd, True),
    ((69, 20), 0xde2d26, True),
    ((70, 20), 0x636363, False),
    ((89, 44), 0xfec44f, False),
    ((71, 20), 0x6a51a3, False),
    ((235, 4), 0x000000, False),
]


def side_by_side(paths, gap=20.0):
    """One layout holding the top cell of each GDS, left to right, bottoms aligned; returns it and its top."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leaves")
    cursor = 0.0
    for path in paths:
        source = db.Layout()
        source.read(str(path))
        cell = source.top_cell()
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(db.DVector(cursor - box.left, -box.bottom))))
        cursor += box.width() + gap
    return layout, top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+", help="one GDS, or several drawn side by side in the given order")
    parser.add_argument("png")
    parser.add_argument("--cell", default="kr_core")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    gds, cell = arguments.gds[0], arguments.cell
    if len(arguments.gds) > 1:
        layout, top = side_by_side(arguments.gds)
        gds = str(pathlib.Path(arguments.png).with_suffix(".gds"))
        layout.write(gds)
        cell = top.name
    layout = db.Layout()
    layout.read(gds)
    box = layout.cell(cell).dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.active_cellview().cell_name = cell
    view.clear_layers()
    for (number, datatype), colour, filled in STYLE:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0 if filled else 1
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_box(box.enlarged(2, 2))
    pathlib.Path(arguments.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(arguments.png, arguments.width, height)
    if len(arguments.gds) > 1:
        pathlib.Path(gds).unlink()


if __name__ == "__main__":
    main()

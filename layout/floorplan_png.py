"""Render the placed blocks of the floorplan to a PNG: drawn blocks from their GDS, estimated ones as labelled outlines."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

import floorplan

GDS_LAYERS = {metal: (layer, 20) for layer, metal in floorplan.GDS_METALS.items()}
OUTLINE = (255, 0)


def build(table):
    _, blocks, nets, outline = floorplan.parasitics(table)
    gds = floorplan.read_table(table)["gds"]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_floorplan")
    marks = layout.layer(*OUTLINE)

    # blocks
    for block in blocks.values():
        x1, y1, x2, y2 = block.placed
        if block.drawn:
            source = db.Layout()
            source.read(str(floorplan.resolve(gds.format(cell=block.name))))
            cell = layout.create_cell(block.name)
            cell.copy_tree(source.cell(block.name))
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(*block.offset)))
        else:
            top.shapes(marks).insert(db.DBox(x1, y1, x2, y2))
        top.shapes(marks).insert(db.DText(f"{block.name} ({'drawn' if block.drawn else 'estimated'})",
                                          db.DTrans(x1 + 1.0, y2 - 4.0)))

    # routes between the blocks, as the floorplan runs them
    for net in nets:
        start = floorplan.end_point(blocks, net.ends[0], outline, None)[1]
        stop = floorplan.end_point(blocks, net.ends[1], outline, start)[1]
        between = [segment for segment in net.segments if segment.inside is None]
        if not between:
            continue
        metal, half = between[0].metal, between[0].width / 2
        layer = layout.layer(*GDS_LAYERS[metal])
        corner = (stop[0], start[1])
        for a, b in ((start, corner), (corner, stop)):
            if a != b:
                top.shapes(layer).insert(db.DBox(min(a[0], b[0]) - half, min(a[1], b[1]) - half,
                                                 max(a[0], b[0]) + half, max(a[1], b[1]) + half))
    top.shapes(marks).insert(db.DBox(*outline))
    return layout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("layers", type=Path, help="the kit's KLayout layer properties (.lyp)")
    arguments = parser.parse_args()

    # the view reads the assembled blocks from a file, which stays in build/ beside the picture's run
    gds = floorplan.ROOT / "build" / "floorplan" / "lna_floorplan.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    build(arguments.table).write(str(gds))
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(arguments.layers))

    # outlines and labels of the floorplan in black, over the kit's layers
    properties = lay.LayerPropertiesNode()
    properties.source = f"{OUTLINE[0]}/{OUTLINE[1]}@1"
    properties.name = "floorplan"
    properties.frame_color = properties.fill_color = 0x000000
    properties.dither_pattern = 1
    properties.width = 2
    view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "3")
    view.save_image(str(arguments.png), 1400, 1100)


if __name__ == "__main__":
    try:
        main()
    except floorplan.FloorplanError as error:
        sys.exit(f"floorplan: {error}")

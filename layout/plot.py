import os
import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {  # GDS layer and datatype
    (64, 18): 0x9090ff,   # deep n-well
    (64, 20): 0xc8c8ff,   # n-well
    (65, 20): 0x30b030,   # diffusion
    (65, 44): 0x90e090,   # tap
    (66, 20): 0xe03030,   # poly
    (67, 20): 0xb08040,   # li
    (68, 20): 0x4060ff,   # metal1
    (69, 20): 0xe040e0,   # metal2
    (70, 20): 0x30b0b0,   # metal3
    (89, 44): 0x707070,   # MIM top plate
    (71, 20): 0xe0a000,   # metal4
}
GAP_UM = 10.0


def combine(paths):
    """Place the top cells of the GDS files side by side in one layout."""
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP_UM
    return layout


def main(output, *paths):
    layout = combine(paths)
    combined = os.path.join(os.path.dirname(paths[0]), "core_plot.gds")
    layout.write(combined)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(combined, False)
    for (layer, datatype), colour in COLOURS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, 1600, 900)


if __name__ == "__main__":
    main(*sys.argv[1:])

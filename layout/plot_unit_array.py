import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour, dither pattern; later entries paint on top
LAYERS = [
    (64, 20, 0xd8e8d0, 1),   # n-well
    (65, 20, 0x30a030, 0),   # diffusion
    (66, 20, 0xd03030, 0),   # poly
    (68, 20, 0x3050e0, 5),   # metal 1
    (69, 20, 0xc040c0, 9),   # metal 2
    (70, 20, 0x20b0c0, 9),   # metal 3
    (89, 44, 0xe09020, 2),   # MIM
    (71, 20, 0x806030, 13),  # metal 4
]


def main(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.max_hier()

    for layer, datatype, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)

    box = view.cellview(index).cell.dbbox().enlarged(5.0, 5.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_unit_array.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])

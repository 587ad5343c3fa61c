"""Draws doc/core_layout.png from the GDS that make layout writes."""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer: colour, label
LAYERS = {
    (1, 0): (0x00CC66, "Activ"),
    (5, 0): (0xCC0000, "GatPoly"),
    (8, 0): (0x3366FF, "Metal1"),
    (10, 0): (0xFF9900, "Metal2"),
    (30, 0): (0x33CCCC, "Metal3"),
    (50, 0): (0xCC33CC, "Metal4"),
    (67, 0): (0x999999, "Metal5"),
    (36, 0): (0xFFCC00, "MIM"),
    (126, 0): (0x006633, "TopMetal1"),
    (31, 0): (0xAAAAAA, "NWell"),
}


def main(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), (colour, name) in LAYERS.items():
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer in (67, 126) else 1
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])

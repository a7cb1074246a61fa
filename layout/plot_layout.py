"""PNG of the drawn DFE core from its GDS, for doc/plots (run by make layout-plot)."""
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {  # layer/datatype: colour
    (64, 20): 0xc8e6c8,   # nwell
    (65, 20): 0x33aa33,   # diffusion
    (66, 20): 0xcc3333,   # poly
    (67, 20): 0x8866cc,   # li
    (68, 20): 0x3366ff,   # met1
    (69, 20): 0xff66cc,   # met2
    (70, 20): 0x22bbbb,   # met3
    (71, 20): 0xbbaa22,   # met4
}


def main(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer >= 68 else 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

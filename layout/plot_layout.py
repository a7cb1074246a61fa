"""PNG of the drawn DFE core from its GDS, for doc/plots (run by make layout-plot)."""
import os
import sys
import tempfile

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


def turned(gds):
    """The core is taller than it is wide, so it is drawn turned a quarter left, the even half on the left."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    frame = layout.create_cell("frame")
    frame.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    path = os.path.join(tempfile.mkdtemp(), "turned.gds")
    layout.write(path)
    return path


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(turned(gds), True)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer >= 68 else 0
        view.insert_layer(view.end_layers(), props)
    view.select_cell(view.active_cellview().layout().cell("frame").cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

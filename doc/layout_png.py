"""Writes doc/core_layout.png, a picture of the drawn core, from the GDS that make layout writes."""
import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 layer numbers, drawn in this order (bottom first)
LAYERS = [
    ("NWell", 31, 0, 0x9fc9ff),
    ("Activ", 1, 0, 0x00c000),
    ("GatPoly", 5, 0, 0xd00000),
    ("ThickGateOx", 44, 0, 0x808080),
    ("Metal1", 8, 0, 0x3050ff),
    ("Metal2", 10, 0, 0xd0a000),
    ("Metal3", 30, 0, 0xc000c0),
    ("Metal4", 50, 0, 0x00a0a0),
    ("Metal5", 67, 0, 0x806040),
    ("MIM", 36, 0, 0xff8000),
    ("TopMetal1", 126, 0, 0x606060),
]


def main(gds, png, width=900):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = int(width * box.height() / box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().top_cell().cell_index(), index)
    for name, layer, datatype, color in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CORE.gds OUT.png")
    main(sys.argv[1], sys.argv[2])

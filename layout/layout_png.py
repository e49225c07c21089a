import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer/datatype pairs shown, lowest first
SHOWN = {
    "nwell": ((64, 20), "#c8a000"),
    "diff": ((65, 20), "#00a000"),
    "tap": ((65, 44), "#60c060"),
    "poly": ((66, 20), "#e00000"),
    "li1": ((67, 20), "#8040c0"),
    "met1": ((68, 20), "#0050ff"),
    "met2": ((69, 20), "#ff60a0"),
    "met3": ((70, 20), "#00c0c0"),
    "met4": ((71, 20), "#606060"),
}


def main(gds, png, long_side):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()
    for name, ((layer, datatype), color) in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))

    # the picture keeps the cell's aspect ratio, its longer side long_side pixels
    if box.height() >= box.width():
        width, height = max(200, int(long_side * box.width() / box.height())), long_side
    else:
        width, height = long_side, max(200, int(long_side * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png [LONG_SIDE_PIXELS]")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 1800)

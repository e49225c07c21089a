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
}


def main(gds, png):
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

    # the slice is a tall column, so the picture keeps its aspect ratio
    height = 1800
    width = max(200, int(height * box.width() / box.height()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: slice_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])

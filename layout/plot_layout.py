import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers drawn, bottom to top: colour and klayout dither pattern (0 solid, 1 hollow, 2 and up stipples)
STYLE = [
    ((64, 20), 0xc9daf8, 0, "nwell"),
    ((65, 20), 0x38761d, 0, "diff"),
    ((66, 20), 0xcc0000, 0, "poly"),
    ((68, 20), 0x3d85c6, 0, "met1"),
    ((69, 20), 0xe69138, 0, "met2"),
    ((70, 20), 0x6aa84f, 1, "met3"),
    ((89, 44), 0xa64d79, 1, "capm"),
    ((71, 20), 0x674ea7, 0, "met4"),
    ((72, 20), 0xbf9000, 5, "met5"),
]


def render(gds, png, width=640):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.max_hier()
    for (layer, datatype), colour, pattern, name in STYLE:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height} px) from {gds}")


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])

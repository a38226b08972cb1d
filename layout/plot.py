"""PNG of a drawn block, from its GDS."""

import sys

import klayout.db as db
import klayout.lay as lay

# layers shown, bottom to top: GDS layer, fill colour, dither pattern
SHOWN = [
    ((64, 20), 0xb0b0ff, 5),
    ((65, 20), 0x30b030, 0),
    ((65, 44), 0x90e090, 2),
    ((66, 20), 0xe03030, 0),
    ((79, 20), 0xf0a0f0, 9),
    ((86, 20), 0xf0d090, 9),
    ((67, 20), 0xa070e0, 3),
    ((68, 20), 0x3070f0, 3),
    ((69, 20), 0xf070b0, 4),
    ((70, 20), 0x20c0c0, 6),
]


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, dither in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    # frame the cell with a small margin, at the cell's own aspect ratio
    box = view.cellview(index).cell.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

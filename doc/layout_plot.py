"""Draws a generated picture of a built layout, with a caption above it.

Usage: $PYTHON_EXE doc/layout_plot.py GDS PNG CAPTION
"""

import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# Each top cell's layers as (name, colour, dither pattern), then its margin, the room above it for the
# caption and the caption's text size, in um.
PICTURES = {
    "rt_array": ({
        (69, 20): ("met2", 0xc09030, 0),
        (70, 20): ("met3", 0x4060e0, 2),
        (89, 44): ("capm", 0xe04040, 5),
        (71, 20): ("met4", 0x20a020, 0),
        (70, 44): ("via3", 0x000000, 0),
        (63, 0): ("caption", 0x000000, 1),
    }, 4, 3, 2),
    "rt_ota": ({
        (64, 20): ("nwell", 0xc8c8c8, 1),
        (65, 20): ("diff", 0x30b030, 0),
        (66, 20): ("poly", 0xe04040, 1),
        (68, 20): ("met1", 0x2060ff, 1),
        (69, 20): ("met2", 0xc09030, 1),
        (70, 20): ("met3", 0x00a0a0, 1),
        (89, 44): ("capm", 0xb040b0, 1),
        (63, 0): ("caption", 0x000000, 1),
    }, 1, 2, 1.2),
}


def save_picture(gds, png, shown, caption_text, width=1000, margin=4, caption_room=3, text_size=2):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    top = layout.top_cell()

    # The caption is added to the view's copy only, never to the GDS.
    box = top.dbbox()
    caption = layout.layer(63, 0)
    top.shapes(caption).insert(db.DText(caption_text, db.DTrans(db.DVector(box.left, box.top + caption_room))))

    view.clear_layers()
    for (number, datatype), (name, colour, pattern) in shown.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.name = name
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", str(text_size))
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(margin, margin))

    height = int(width * (box.height() + 2 * margin + 2 * caption_room) / (box.width() + 2 * margin))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


def main(gds, png, caption):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell().name
    if cell not in PICTURES:
        raise SystemExit(f"no layers are chosen for {cell}")
    shown, margin, caption_room, text_size = PICTURES[cell]
    save_picture(gds, png, shown, caption, margin=margin, caption_room=caption_room, text_size=text_size)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])

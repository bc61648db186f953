# Draws a layout into a PNG for the documents: the column cut into strips side by
# side, or the whole core
import sys

import klayout.db as db
import klayout.lay as lay

PICTURES = {
    "column": ("build/layout/column.gds", "doc/column_layout.png", 6, (1800, 1150)),
    "core": ("build/layout/core.gds", "doc/core_layout.png", 1, (1600, 1300)),
}
GAP = 1.5

# layer, datatype, name, fill, frame, stipple
STYLE = [
    (64, 20, "nwell", 0xeaf2ff, 0x7fa8e0, 0),
    (65, 20, "diff", 0x3cb44b, 0x1f7a2c, 0),
    (65, 44, "tap", 0x9be0a8, 0x1f7a2c, 0),
    (66, 20, "poly", 0xe03030, 0xa01010, 0),
    (67, 20, "li", 0xb57ad6, 0x70308a, 0),
    (68, 20, "met1", 0x5a8cff, 0x1040a0, 0),
    (69, 20, "met2", 0xf0a020, 0xb06800, 1),
    (70, 20, "met3", 0x20b0b0, 0x108080, 1),
    (71, 20, "met4", 0xd03090, 0x901060, 1),
    (89, 44, "capm", 0xff60b0, 0xc02070, 5),
    (66, 44, "licon", 0x202020, 0x202020, 0),
    (67, 44, "mcon", 0x202020, 0x202020, 0),
    (68, 44, "via1", 0x202020, 0x202020, 0),
    (69, 44, "via2", 0x202020, 0x202020, 0),
    (70, 44, "via3", 0x202020, 0x202020, 0),
]


def main(name):
    source, target, strips, pixels = PICTURES[name]
    layout = db.Layout()
    layout.read(source)
    block = layout.top_cell()
    box = block.dbbox()

    # cut into strips that read top to bottom, left to right
    sheet = layout.create_cell("sheet")
    height = box.height() / strips
    for index in range(strips):
        top = box.top - index * height
        window = db.DBox(box.left, top - height - 0.01, box.right, top + 0.01)
        piece = layout.clip(block, window)
        shift = db.DVector(index * (box.width() + GAP) - box.left, -(top - height))
        sheet.insert(db.DCellInstArray(piece, db.DTrans(shift)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    handle = view.show_layout(layout, False)
    view.active_cellview().cell = sheet
    for layer, datatype, name, fill, frame, stipple in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{handle + 1}"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = stipple
        props.width = 2 if stipple == 1 else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(target, pixels[0], pixels[1], 1, 1, 0, db.DBox(), False)


main(sys.argv[1] if len(sys.argv) > 1 else "column")

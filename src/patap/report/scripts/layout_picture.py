# KLayout (klayout -b -r): a picture of a drawn cell for its datasheet (patap.report.datasheet).
# Variables (-rd): input=<gds> top_cell=<name> output=<png> size=<pixels of the longer side> lyp=<.lyp file, or empty>
# Prints "PICTURE <width> <height>" on success, "PICTURE_ERROR <why>" otherwise (klayout -b exits 0 either way).
import pya

SIZE = int(size)  # noqa: F821  (set by -rd)
# Own colours where the kit's layer properties are not found: the layers patap draws (FLOW-NOTES' table),
# (layer, datatype, colour, dither pattern index: 0 solid, 1 hollow, 2.. hatches); pins and labels left out.
OWN = [(64, 20, 0x8ca0ff, 9), (65, 20, 0x00cc66, 5), (65, 44, 0x996633, 5), (93, 44, 0xffff66, 1),
       (94, 20, 0xff9966, 1), (66, 20, 0xff0000, 7), (86, 20, 0xcc66ff, 1), (95, 20, 0xff66cc, 1),
       (66, 44, 0x000000, 0), (67, 20, 0xc0c0ff, 10), (67, 44, 0x404040, 0), (68, 20, 0x3366ff, 8),
       (68, 44, 0x202020, 0), (69, 20, 0xff33cc, 11), (66, 13, 0x66ffff, 1)]

layout = pya.Layout()
layout.read(input)  # noqa: F821
cell = layout.cell(top_cell)  # noqa: F821
if cell is None or cell.bbox().empty():
    print("PICTURE_ERROR no cell named", top_cell, "with shapes in", input)  # noqa: F821
else:
    view = pya.LayoutView()
    index = view.load_layout(input, True)  # noqa: F821
    view.cellview(index).cell = view.cellview(index).layout().cell(top_cell)  # noqa: F821
    if lyp:  # noqa: F821
        view.load_layer_props(lyp)  # noqa: F821
    else:
        for lay, dt, colour, dither in OWN:
            props = pya.LayerPropertiesNode()
            props.source = f"{lay}/{dt}@1"
            props.fill_color = props.frame_color = colour
            props.dither_pattern = dither
            view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = cell.dbbox()
    box = box.enlarged(0.02 * max(box.width(), box.height()))   # a thin white margin round the cell
    view.zoom_box(box)
    # the longer side SIZE pixels: a tall cell (r2r) as small a file as a wide one
    if box.width() >= box.height():
        width, height = SIZE, max(1, round(SIZE * box.height() / box.width()))
    else:
        width, height = max(1, round(SIZE * box.width() / box.height())), SIZE
    view.save_image(output, width, height)  # noqa: F821
    print(f"PICTURE {width} {height}")

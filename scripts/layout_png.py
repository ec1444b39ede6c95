"""Draw a GDS layout to a small PNG.

Usage: $PYTHON_EXE scripts/layout_png.py [--routed] LAYOUT.gds PICTURE.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers from the bottom up: name, layer, datatype,
# colour and klayout stipple
DRAWN = (800, [
    ("diff", 65, 20, 0x2e9e3e, 0),
    ("tap", 65, 44, 0x2e9e3e, 0),
    ("poly", 66, 20, 0xd03030, 0),
    ("li1", 67, 20, 0x9a5cc6, 2),
    ("met1", 68, 20, 0x3070e0, 4),
    ("met2", 69, 20, 0xe08a20, 8),
    ("met3", 70, 20, 0x20a8b0, 5),
    ("met4", 71, 20, 0x8a8a20, 9),
    ("capm", 89, 44, 0xe040a0, 13),
])

# a routed block: cells dimmed, routing bright
ROUTED = (700, [
    ("diff", 65, 20, 0xb8d8b8, 1),
    ("poly", 66, 20, 0xe0a0a0, 1),
    ("li1", 67, 20, 0xc8b0e0, 1),
    ("met1", 68, 20, 0x3070e0, 5),
    ("met2", 69, 20, 0xe08a20, 0),
    ("met3", 70, 20, 0x20a8b0, 0),
    ("met4", 71, 20, 0x8a8a20, 9),
    ("met5", 72, 20, 0xa040a0, 9),
])


def fail(message):
    sys.exit(f"layout_png: {message}")


def main(argv):
    arguments = argv[1:]
    width, layers = DRAWN
    if arguments[:1] == ["--routed"]:
        width, layers = ROUTED
        arguments = arguments[1:]
    if len(arguments) != 2:
        fail("usage: layout_png.py [--routed] LAYOUT.gds PICTURE.png")
    source, target = arguments

    if not os.path.isfile(source):
        fail(f"{source}: no such file")
    if os.path.getsize(source) == 0:
        fail(f"{source}: empty file")

    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        fail(f"{source}: cannot read: {error}")
    tops = layout.top_cells()
    if not tops:
        fail(f"{source}: no cells")
    top = max(tops, key=lambda cell: cell.bbox().area())
    box = top.dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        fail(f"{source}: cell {top.name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, False)
    view.active_cellview().cell = top
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour, stipple in layers:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    margin = 0.02 * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    height = max(1, round(width * frame.height() / frame.width()))
    view.save_image_with_options(target, width, height, 0, 1, 0, frame, False)
    print(f"layout_png: wrote {target} ({width} x {height} px, cell {top.name}, "
          f"{box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main(sys.argv)

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 700

# cells dimmed, routing bright: name, layer, datatype, colour, stipple
LAYERS = [
    ("diff", 65, 20, 0xb8d8b8, 1),
    ("poly", 66, 20, 0xe0a0a0, 1),
    ("li1", 67, 20, 0xc8b0e0, 1),
    ("met1", 68, 20, 0x3070e0, 5),
    ("met2", 69, 20, 0xe08a20, 0),
    ("met3", 70, 20, 0x20a8b0, 0),
    ("met4", 71, 20, 0x8a8a20, 9),
    ("met5", 72, 20, 0xa040a0, 9),
]


def fail(message):
    sys.exit(f"draw_routed: {message}")


def main(argv):
    if len(argv) != 3:
        fail("usage: draw_routed.py 6_final.gds PICTURE.png")
    source, target = argv[1], argv[2]
    if not os.path.isfile(source) or os.path.getsize(source) == 0:
        fail(f"{source}: missing or empty")

    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        fail(f"{source}: no single non-empty top cell")
    box = top.dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, False)
    view.active_cellview().cell = top
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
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
    height = round(WIDTH * frame.height() / frame.width())
    view.save_image_with_options(target, WIDTH, height, 0, 1, 0, frame, False)
    print(f"draw_routed: wrote {target} ({WIDTH} x {height} px, {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main(sys.argv)

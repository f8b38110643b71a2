# ------------------------------------------------------------------------------
# plot_fine.py : coloured picture of the drawn fine unit
# ------------------------------------------------------------------------------
# Run with $PYTHON_EXE, which has the klayout module:
#   $PYTHON_EXE plots/plot_fine.py build/layout/dll_fine.gds doc/fine_layout.png

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from plots import runs  # noqa: E402

# layer, datatype, name, fill colour, frame colour, dither pattern
LAYERS = [
    (64, 20, "nwell", 0xc8c8c8, 0x808080, 1),
    (65, 20, "diff",  0x2e9e2e, 0x1e6e1e, 5),
    (65, 44, "tap",   0x8fd18f, 0x1e6e1e, 5),
    (66, 20, "poly",  0xd03030, 0xa02020, 9),
    (67, 20, "li1",   0xb060d0, 0x7030a0, 13),
    (68, 20, "met1",  0x3070e0, 0x2050b0, 10),
    (68, 44, "via",   0x202020, 0x000000, 0),
    (69, 20, "met2",  0xe0a020, 0xb07010, 11),
]

SCALE_UM = 5.0
WIDTH    = 1100


def scale_bar(view, box):
    ruler = lay.Annotation()
    left = box.left + 0.2
    level = box.bottom - 0.5
    ruler.p1 = db.DPoint(left, level)
    ruler.p2 = db.DPoint(left + SCALE_UM, level)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{SCALE_UM:g} um"
    view.insert_annotation(ruler)


def title(layout, cell, box, run):
    text_layer = layout.layer(db.LayerInfo(230, 0))
    width = box.width()
    height = box.height()
    caption = f"dll_fine as drawn, {width:.1f} x {height:.1f} um"
    cell.shapes(text_layer).insert(db.DText(caption, db.DTrans(box.left, box.top + 0.9)))
    cell.shapes(text_layer).insert(db.DText(f"run {run}", db.DTrans(box.left, box.top + 0.4)))
    return text_layer


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.35")
    view.set_config("text-font", "0")
    view.set_config("ruler-color", "#000000")
    index = view.load_layout(gds, False)
    cellview = view.cellview(index)
    layout = cellview.layout()
    cell = cellview.cell
    box = cell.dbbox()
    run = runs.name(gds, "drawn layout")
    text_layer = title(layout, cell, box, run)

    view.clear_layers()
    for layer, datatype, name, fill, frame, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    text = lay.LayerPropertiesNode()
    text.source = f"{layout.get_info(text_layer).layer}/0@1"
    text.frame_color = 0x000000
    view.insert_layer(view.end_layers(), text)

    scale_bar(view, box)
    view.max_hier()
    frame = box.enlarged(0.6, 1.7)
    view.zoom_box(frame)
    height = int(WIDTH * frame.height() / frame.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, frame, False)
    return run


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_fine.py LAYOUT_GDS OUTPUT_PNG", file=sys.stderr)
        return 2
    try:
        run = render(*arguments)
    except runs.RunError as error:
        print(f"plot_fine: {error}", file=sys.stderr)
        return 1
    print(f"plot_fine: run {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Layout snapshot of a GDS cell"""
import argparse
import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT_LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# layer, datatype, name, fill colour, stipple
FALLBACK_LAYERS = [
    (64, 20, "nwell", 0x8080ff, 3),
    (65, 20, "diff", 0x00aa55, 9),
    (65, 44, "tap", 0x007744, 13),
    (66, 20, "poly", 0xe02020, 5),
    (66, 44, "licon", 0x700000, 0),
    (67, 20, "li1", 0xc89600, 7),
    (68, 20, "met1", 0x3366ff, 11),
    (69, 20, "met2", 0xdd44aa, 7),
    (70, 20, "met3", 0x00a0a0, 9),
    (89, 44, "capm", 0x996633, 13),
    (71, 20, "met4", 0x8833cc, 5),
    (86, 20, "rpm", 0x555555, 1),
]

HIDDEN_PURPOSES = {"pin", "label", "text"}


def fail(message):
    sys.exit(f"layout_png: {message}")


def read_layout(path):
    if not os.path.exists(path):
        fail(f"{path} does not exist")
    if not os.path.isfile(path):
        fail(f"{path} is not a file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {str(error).splitlines()[0]}")
    return layout


def pick_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            fail(f"no cell named {name} in the layout")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        fail(f"give --cell, the layout has {len(tops)} top cells ({names})")
    return tops[0]


def use_kit_layers(view):
    """Load the kit's layer properties and hide pins and labels, or return False"""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(pdk_root, KIT_LAYERS)
    if not os.path.isfile(path):
        return False
    try:
        view.load_layer_props(path)
    except RuntimeError:
        return False

    # hide pin, label and text purposes
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        purpose = props.name.split(" ")[0].rsplit(".", 1)[-1]
        if purpose in HIDDEN_PURPOSES:
            props.visible = False
        node.next()
    return True


def use_fallback_layers(view):
    view.clear_layers()
    for layer, datatype, name, color, stipple in FALLBACK_LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = stipple
        props.width = 1
        view.insert_layer(view.end_layers(), props)


def add_scale_bar(view, frame, box):
    """Ruler of a round length under the lower left corner of the cell"""
    target = frame.width() / 5
    step = 10 ** math.floor(math.log10(target))
    length = max(factor * step for factor in (1, 2, 5) if factor * step <= target)
    y = (frame.bottom + box.bottom) / 2
    bar = lay.Annotation()
    bar.p1 = db.DPoint(box.left, y)
    bar.p2 = db.DPoint(box.left + length, y)
    bar.style = lay.Annotation.StyleRuler
    bar.fmt = f"{length:g} um"
    view.insert_annotation(bar)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw, the single top cell if omitted")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    args = parser.parse_args()
    if not 100 <= args.width <= 4000:
        fail("--width must lie between 100 and 4000 pixels")

    # read the layout and find the cell
    print(f"layout_png: reading {args.gds}")
    layout = read_layout(args.gds)
    cell = pick_cell(layout, args.cell)
    box = cell.dbbox()
    if box.empty() or box.area() == 0:
        fail(f"cell {cell.name} has no drawn area")
    print(f"layout_png: cell {cell.name} is {box.width():.3f} x {box.height():.3f} um")

    # set up a plain view on a white page
    view = lay.LayoutView()
    settings = {"background-color": "#ffffff", "grid-visible": "false", "text-visible": "false"}
    for key, value in settings.items():
        view.set_config(key, value)
    index = view.show_layout(layout, False)
    view.select_cell(cell.cell_index(), index)
    view.max_hier()

    # colour the layers
    if use_kit_layers(view):
        print("layout_png: using the kit's layer properties")
    else:
        print("layout_png: kit layer properties not loaded, using the built-in colour table")
        use_fallback_layers(view)

    # frame the cell with room below for the scale bar
    margin = 0.05 * max(box.width(), box.height())
    frame = box.enlarged(margin)
    frame = db.DBox(frame.left, frame.bottom - 0.08 * frame.height(), frame.right, frame.top)
    height = round(args.width * frame.height() / frame.width())
    height = min(max(height, args.width // 4), 2 * args.width)
    view.zoom_box(frame)
    add_scale_bar(view, frame, box)

    # render
    out_dir = os.path.dirname(os.path.abspath(args.png))
    os.makedirs(out_dir, exist_ok=True)
    view.save_image(args.png, args.width, height)

    # check the file landed
    if not os.path.isfile(args.png) or os.path.getsize(args.png) == 0:
        fail(f"no image written to {args.png}")
    print(f"layout_png: wrote {args.png} ({args.width} x {height} px, "
          f"{os.path.getsize(args.png) / 1024:.0f} kB)")


if __name__ == "__main__":
    main()

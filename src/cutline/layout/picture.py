"""PNG of a laid-out cell with a fixed, small layer set."""
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tempdir import require_own_tempdir  # noqa: E402

# name, GDS layer, fill, frame, dither pattern (0 solid, 1 hollow, 5 light hatch, 9 light cross hatch)
STYLE = [
    ("Activ", (1, 0), "#8ad88a", "#3c9a3c", 0),
    ("NWell", (31, 0), "#268c6b", "#268c6b", 1),
    ("Poly", (5, 0), "#bf4026", "#9a3018", 0),
    ("Metal1", (8, 0), "#2a9ad8", "#1a78b0", 5),
    ("Metal2", (10, 0), "#7878a0", "#5a5a80", 5),
    ("Metal3", (30, 0), "#d03030", "#a02020", 5),
    ("Metal4", (50, 0), "#6cb82a", "#4e8c1c", 5),
    ("Metal5", (67, 0), "#c8b830", "#a89820", 1),
    ("MIM", (36, 0), "#1f7a5c", "#1f7a5c", 9),
    ("TopMetal1", (126, 0), "#b08a50", "#8a6a3a", 1),
]
MARGIN = 0.02


def fail(message):
    sys.stderr.write(f"picture.py: {message}\n")
    sys.exit(1)


def main():
    require_own_tempdir(fail)
    gds_path, png_path = globals().get("gds"), globals().get("png")
    if not gds_path or not png_path:
        fail("give -rd gds=PATH and -rd png=PATH")
    try:
        width = int(globals().get("width") or 1200)
    except ValueError:
        fail(f"width={globals().get('width')} is not a whole number of pixels")
    if not os.path.isfile(gds_path):
        fail(f"no GDS {gds_path}")

    view = pya.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false"),
                       ("show-properties-as-tooltip", "false")):
        view.set_config(key, value)
    try:
        index = view.load_layout(gds_path, False)
    except RuntimeError as e:
        fail(f"{gds_path} does not read as a layout: {e}")
    cellview = view.cellview(index)
    layout = cellview.layout()
    tops = [c for c in layout.each_top_cell()]
    name = globals().get("cell")
    top = layout.cell(name) if name else (layout.cell(tops[0]) if len(tops) == 1 else None)
    if top is None:
        fail(f"{gds_path}: no cell {name}" if name else f"{gds_path} has {len(tops)} top cells; give -rd cell=NAME")
    cellview.cell = top

    # later layers of the list are drawn over earlier ones
    view.clear_layers()
    for label, (number, datatype), fill, frame, dither in STYLE:
        node = pya.LayerPropertiesNode()
        node.name = label
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = int(fill[1:], 16)
        node.frame_color = int(frame[1:], 16)
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    box = top.dbbox()
    if box.empty():
        fail(f"cell {top.name} is empty")
    box = box.enlarged(MARGIN * box.width(), MARGIN * box.width())
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image_with_options(png_path, width, height, 0, 0, 0, box, False)
    print(f"{png_path}: {width} x {height} px, {os.path.getsize(png_path)} bytes")


main()

# ============================================================================
# picture.py    Layout picture of a built GDS for a datasheet
# ============================================================================
"""Usage: python -m roadbed.picture LAYOUT.gds OUTPUT.png [--width 1200]

Draws every level of the hierarchy with the drawing layers of roadbed.tech,
from the n-well up to met4, each in its own colour and fill, and writes a
PNG of the given width whose height follows the layout's aspect ratio.
"""

import argparse
import sys
from pathlib import Path

from klayout import lay

from . import tech
from .cell import read_gds
from .errors import RoadbedError

# Layer, frame and fill colour, dither pattern (KLayout's numbering), bottom first
STYLE = (
    ("nwell", 0x808080, 1),   # hollow: frame only
    ("diff",  0x2e8b57, 5),
    ("tap",   0x8fbc8f, 5),
    ("poly",  0xd03030, 9),
    ("li",    0x9370db, 13),
    ("met1",  0x4169e1, 14),
    ("met2",  0xda70d6, 15),
    ("met3",  0x20b2aa, 16),
    ("met4",  0xdaa520, 17),
)
SIZE_LIMIT = 4000


class PictureError(RoadbedError):
    """A layout the picture cannot be drawn from."""


def picture(gds, png, width):
    gds, png = Path(gds), Path(png)
    if not 100 <= width <= SIZE_LIMIT:
        raise PictureError(f"width {width} is outside 100 to {SIZE_LIMIT} pixels")
    layout = read_gds(gds, PictureError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0:
        raise PictureError(f"{gds} draws nothing")

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, colour, dither in STYLE:
        props = lay.LayerPropertiesNode()
        layer, datatype = tech.LAYERS[name]
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.frame_color = colour
        props.fill_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
    height = min(SIZE_LIMIT, max(100, round(width * box.height() / box.width())))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roadbed.picture", description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)
    try:
        width, height = picture(args.gds, args.png, args.width)
    except RoadbedError as fault:
        print(f"picture: {fault}", file=sys.stderr)
        return 1
    print(f"picture: {args.png}, {width} x {height} pixels, from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

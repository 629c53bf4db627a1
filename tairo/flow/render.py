import argparse
import sys
from pathlib import Path

try:
    import klayout.db as kdb
    import klayout.lay as lay
except ImportError:
    kdb = lay = None

# Drawn layers of sky130, lowest first, with a colour and one of KLayout's
# stipples (0 solid, 1 hollow, 2 dotted, 4 and 8 hatched one way and the other)
LAYERS = [
    ("nwell", (64, 20), 0xa0a0a0, 1),
    ("diff", (65, 20), 0x2ca02c, 2),
    ("tap", (65, 44), 0x17a017, 0),
    ("poly", (66, 20), 0xd62728, 4),
    ("li1", (67, 20), 0x9467bd, 1),
    ("met1", (68, 20), 0x1f77b4, 8),
    ("met2", (69, 20), 0xff7f0e, 0),
    ("met3", (70, 20), 0x17becf, 4),
    ("capm", (89, 44), 0x8c564b, 2),
    ("met4", (71, 20), 0xe377c2, 8),
    ("met5", (72, 20), 0x404040, 1),
]
# A size limit for committed pictures
MAX_BYTES = 200_000


class RenderError(Exception):
    pass


def render(gds, png, width=1200, height=0):
    if lay is None:
        raise RenderError("the klayout module is missing; run with $PYTHON_EXE")
    gds = Path(gds)
    if not gds.is_file():
        raise RenderError(f"{gds}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RenderError(f"{gds}: cannot read ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RenderError(f"{gds}: {len(tops)} top cells, not one")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.clear_layers()
    for name, (layer, datatype), colour, stipple in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        properties.width = 2 if name == "met5" else 1
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = tops[0].dbbox()
    height = height or max(100, round(width * box.height() / box.width() * 1.05))
    view.save_image(str(png), width, height)
    size = Path(png).stat().st_size
    if size > MAX_BYTES:
        Path(png).unlink()
        raise RenderError(f"{png}: {size} bytes, over the {MAX_BYTES} that a committed picture may take")
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tairo.flow.render")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=0, help="0 keeps the cell's aspect")
    args = parser.parse_args(argv)
    try:
        size = render(args.gds, args.png, args.width, args.height)
    except RenderError as error:
        sys.exit(f"error: {error}")
    print(f"render {args.png}: {size} bytes")


if __name__ == "__main__":
    main()

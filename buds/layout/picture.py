"""A PNG of a GDS cell, drawn by KLayout with a plain palette."""

import argparse
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

from buds.layout import rules

# layer, fill, frame, dither pattern (0 solid, 1 hollow, higher numbers hatched)
PALETTE = [
    ("nwell", 0xd0d0d0, 0x808080, 1),
    ("diff", 0x5cb85c, 0x2e7d32, 0),
    ("tap", 0x2e7d32, 0x1b5e20, 0),
    ("poly", 0xd9534f, 0xa02622, 0),
    ("li", 0xe0a040, 0xa06010, 3),
    ("licon", 0x202020, 0x000000, 0),
    ("mcon", 0x404080, 0x202060, 0),
    ("met1", 0x4a7bd0, 0x1f4fa0, 5),
    ("via", 0x202020, 0x000000, 0),
    ("met2", 0xb050c0, 0x803090, 9),
    ("met1.label", 0x000000, 0x000000, 1),
    ("met2.label", 0x000000, 0x000000, 1),
]


def render(gds, png, width_px, height_px):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds}: no such layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), False)
    for name, fill, frame, dither in PALETTE:
        number, datatype = rules.layer(name)
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}"
        node.fill_color, node.frame_color, node.dither_pattern = fill, frame, dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width_px, height_px)
    name_generator(Path(png))


def name_generator(png):
    """Record the generator in a tEXt chunk right after the PNG header chunk."""
    data = png.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise ValueError(f"{png}: KLayout did not write a PNG")
    header_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    payload = b"Software\x00python3 -m buds.layout.picture"
    chunk = struct.pack(">I", len(payload)) + b"tEXt" + payload + struct.pack(">I", zlib.crc32(b"tEXt" + payload))
    png.write_bytes(data[:header_end] + chunk + data[header_end:])


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser(prog="python3 -m buds.layout.picture")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=600, help="pixels")
    parser.add_argument("--height", type=int, default=560, help="pixels")
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())

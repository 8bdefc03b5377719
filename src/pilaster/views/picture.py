"""Layout picture"""

import argparse
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from pilaster import tech

GENERATOR = "python3 -m pilaster.views.picture"


def layer_properties(kit=tech.KIT):
    """Return the kit's KLayout layer properties, which colour the picture."""
    path = tech.layer_properties(kit)
    if not path.is_file():
        raise tech.KitError(f"no layer properties at {path}")
    return path


def render(gds, png, width=900, height=600):
    """Draw every layer of a GDS file into a PNG picture on a white ground."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"no GDS file at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds} cannot be read, {error}") from None
    if layout.top_cell() is None:
        raise ValueError(f"{gds} holds no single top cell")

    # Show every level of the cell with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()

    # Write the picture and name its generator in it
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    png.write_bytes(with_text(png.read_bytes(), "Software", f"{GENERATOR} {gds}"))
    return png


def with_text(data, key, text):
    """Return PNG bytes with a text chunk after the header chunk."""
    signature = b"\x89PNG\r\n\x1a\n"
    if not data.startswith(signature) or data[12:16] != b"IHDR":
        raise ValueError("the picture is not a PNG file")
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = b"tEXt" + key.encode("latin-1") + b"\x00" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)
    return data[:end] + chunk + data[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Draw a cell's layout into a PNG picture.")
    parser.add_argument("gds", help="GDS file of the cell")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=600)
    arguments = parser.parse_args(argv)
    try:
        path = render(arguments.gds, arguments.png, arguments.width, arguments.height)
    except (OSError, ValueError, tech.KitError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

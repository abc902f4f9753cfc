import struct
import sys
import zlib
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from .rules import kit_root

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
NOTE = b"Comment\x00made by rdx12t/picture.py from a GDS under build/"


def tag_png(path):
    """Add a text chunk naming the generator after the PNG header chunk."""
    data = Path(path).read_bytes()
    header_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    chunk = struct.pack(">I", len(NOTE)) + b"tEXt" + NOTE
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + NOTE) & 0xFFFFFFFF)
    Path(path).write_bytes(data[:header_end] + chunk + data[header_end:])


def draw(gds, png, width=480, height=1200):
    layout = kdb.Layout()
    layout.read(str(gds))
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit_root() / LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    tag_png(png)


if __name__ == "__main__":
    size = [int(value) for value in sys.argv[3:5]]
    draw(sys.argv[1], sys.argv[2], *size)

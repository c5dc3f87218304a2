"""Draws the PNG of a layout for the datasheet (doc/couvra_mdac_layout.png from the drawn MDAC).

    $PYTHON_EXE layout/plot_layout.py build/gds/couvra_mdac.gds doc/couvra_mdac_layout.png
"""

import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# text, thermal and recognition layers that the kit's PCells carry; they hide the drawing
HIDDEN = {63, 51, 52, 40}


def main(gds, png, width=360):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        if props.source_layer in HIDDEN:
            props.visible = False
            view.set_layer_properties(layers, props)
        layers.next()
    size = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * size.height() / size.width())
    view.save_image_with_options(str(png), width, height, 0, 1, 0, size, False)
    comment(png, f"drawn by layout/plot_layout.py (make layout-png) from {gds}")
    print(f"{png}: {size.width() - 2:.1f} x {size.height() - 2:.1f} um from {gds}")


def comment(png, text):
    """A tEXt chunk right after the header, so that the picture names what drew it."""
    data = png.read_bytes()
    if data[12:16] != b"IHDR":
        raise SystemExit(f"{png} does not start with a PNG header")
    body = b"tEXt" + b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    png.write_bytes(data[:33] + chunk + data[33:])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds OUTPUT.png")
    main(Path(sys.argv[1]), Path(sys.argv[2]))

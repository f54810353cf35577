# Generates doc/CELL_layout.png from build/layout/CELL.gds for each drawn cell (make layout first).
# Run with the klayout module: $PYTHON_EXE layout/plot.py
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ("lna_core", "lna_buffer")

# GDS layer, datatype, fill colour
LAYERS = [
    (31, 0, 0x3f7f3f),   # NWell
    (1, 0, 0x00c000),    # Activ
    (24, 0, 0xff8080),   # RES over the rsil bodies
    (5, 0, 0xd00000),    # GatPoly
    (8, 0, 0x2060ff),    # Metal1
    (10, 0, 0xe0a000),   # Metal2
    (30, 0, 0xc040c0),   # Metal3
    (50, 0, 0x00b0b0),   # Metal4
    (128, 0, 0xff8080),  # PolyRes over the rppd bodies
    (36, 0, 0x808080),   # MIM
]


def plot(cell):
    gds = Path(f"build/layout/{cell}.gds")
    png = Path(f"doc/{cell}_layout.png")
    if not gds.is_file():
        sys.exit(f"plot: no {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(0).layout()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer in (31, 24, 128) else 5
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    box = layout.top_cell().dbbox()
    view.save_image(str(png), 800, max(200, round(800 * box.height() / box.width())))
    print(f"plot: wrote {png}, {png.stat().st_size} bytes")


for cell in CELLS:
    plot(cell)

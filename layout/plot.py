# Generates doc/lna_core_layout.png from build/layout/lna_core.gds (make layout first).
# Run with the klayout module: $PYTHON_EXE layout/plot.py
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path("build/layout/lna_core.gds")
PNG = Path("doc/lna_core_layout.png")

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
]

if not GDS.is_file():
    sys.exit(f"plot: no {GDS}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(GDS), True)
view.max_hier()
view.clear_layers()
layout = view.cellview(0).layout()
for layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if layer in (31, 24) else 5
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
view.save_image(str(PNG), 800, 760)
print(f"plot: wrote {PNG}, {PNG.stat().st_size} bytes")

"""Small PNG of the built reg_core layout, for the documents.

Run with the Python that has the klayout module: $PYTHON_EXE doc/layout_png.py
"""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "reg_core.gds"
PNG = ROOT / "doc" / "reg_core_layout.png"

# Layers drawn, bottom to top: GDS layer, datatype, fill colour
LAYERS = [
    (64, 20, 0x80C080),   # nwell
    (65, 20, 0x40A040),   # diffusion
    (66, 20, 0xD04040),   # poly
    (67, 20, 0xA060D0),   # local interconnect
    (68, 20, 0x4060E0),   # metal1
    (69, 20, 0xE0A020),   # metal2
    (70, 20, 0x20B0C0),   # metal3
    (89, 44, 0x806040),   # MIM top plate
    (71, 20, 0xC04090),   # metal4
]


def main():
    if not GDS.is_file():
        print(f"{GDS} is missing: run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(GDS), True)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 1200, 800)
    print(f"{PNG}: {PNG.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())

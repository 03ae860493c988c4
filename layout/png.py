# ============================================================================
# png.py   Generates doc/lna_core_layout.png from the core's GDS
# ============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, dither pattern
LAYERS = [
    ((64, 20), 0xC8C8A0, 1),   # nwell
    ((65, 20), 0x40A040, 0),   # diffusion
    ((65, 44), 0x80C080, 0),   # tap
    ((66, 20), 0xD04040, 0),   # poly
    ((67, 20), 0x8060C0, 1),   # li
    ((68, 20), 0x4080E0, 1),   # metal1
    ((69, 20), 0xE0A040, 1),   # metal2
    ((70, 20), 0x40C0C0, 1),   # metal3
    ((89, 44), 0xE060E0, 2),   # MIM
    ((71, 20), 0x8080FF, 2),   # metal4
    ((72, 20), 0xA0A0A0, 2),   # metal5
]


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    top = layout.top_cell()
    size = top.dbbox()
    height = max(1, int(width * size.height() / size.width()))
    view.resize(width, height)
    view.zoom_box(size.enlarged(1.0, 1.0))
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} pixels, cell {top.name} {size.width():.1f} x {size.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

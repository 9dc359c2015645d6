import argparse

import klayout.db as db
import klayout.lay as lay

# LAYERS (GDS layer, datatype, colour)
LAYERS = [
    ((31, 0), 0xd0d0ff),  # NWell
    ((1, 0), 0x40b040),  # Activ
    ((14, 0), 0xe0a000),  # pSD
    ((5, 0), 0xd03030),  # GatPoly
    ((128, 0), 0x30a030),  # PolyRes
    ((8, 0), 0x3050d0),  # Metal1
    ((10, 0), 0xa040c0),  # Metal2
    ((30, 0), 0x20a0a0),  # Metal3
    ((50, 0), 0x806000),  # Metal4
    ((67, 0), 0x808080),  # Metal5
    ((126, 0), 0xc06060),  # TopMetal1
]


def main():
    parser = argparse.ArgumentParser(description="PNG of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--top", default="bias_core")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, False)
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(args.top).cell_index(), index)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if layer == 31 else 5
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(args.top).dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()

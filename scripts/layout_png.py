"""Layout picture of a drawn block or the whole macro."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown, bottom first: GDS layer and datatype, colour, KLayout dither pattern
LAYERS = [
    ((64, 20), 0xc8e6a0, 2, "nwell"),
    ((65, 20), 0x2e9e3e, 0, "diff"),
    ((66, 20), 0xd03020, 0, "poly"),
    ((67, 20), 0x8a5a2a, 5, "li"),
    ((68, 20), 0x3050d0, 9, "met1"),
    ((69, 20), 0xb040c0, 10, "met2"),
    ((70, 20), 0xe08a10, 4, "met3"),
    ((89, 44), 0x606060, 3, "capm"),
    ((71, 20), 0x10a0a0, 8, "met4"),
    ((72, 20), 0x707070, 12, "met5"),
]

def main(gds, png, width=1000):
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, pattern, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    print(f"showing {len(LAYERS)} layers")

    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 2, 0, box, False)
    print(f"wrote {png}, {width} by {height} px, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(*sys.argv[1:3])

"""Picture of a layout"""

# Usage, from the project's root:
#   $PYTHON_EXE scripts/layout_png.py GDS PNG WIDTH HEIGHT
# The drawn core: build/layout/interp_core.gds doc/interp_core_layout.png 1600 420
# The routed logic: build/flow/results/sky130hd/cal_ctrl/base/6_final.gds doc/cal_ctrl_layout.png 720 720

import sys

import klayout.lay as lay

# GDS layer, fill colour and a label for the layers that show the floorplan, bottom up
LAYERS = [
    (64, 20, 0x8fd0ff, "nwell"),
    (65, 20, 0x40c040, "diffusion"),
    (66, 20, 0xe04040, "poly"),
    (67, 20, 0x9060c0, "local interconnect"),
    (68, 20, 0x4060ff, "metal1"),
    (69, 20, 0xe0a000, "metal2"),
    (70, 20, 0x00b0b0, "metal3"),
    (89, 44, 0xff60ff, "mim capacitor"),
    (71, 20, 0x808080, "metal4"),
    (72, 20, 0xc08040, "metal5"),
]


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: layout_png.py GDS PNG WIDTH HEIGHT")
    gds, png = sys.argv[1], sys.argv[2]
    width, height = int(sys.argv[3]), int(sys.argv[4])
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    # Add the layers bottom up, each filled half see-through
    for layer, datatype, colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()

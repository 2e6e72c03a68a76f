"""Picture of the drawn interpolation core"""

# Usage, from the project's root, after the draw script:
#   $PYTHON_EXE layout/interp_core_png.py [build/layout/interp_core.gds] [doc/interp_core_layout.png]

import sys

import klayout.lay as lay

# GDS layer, fill colour and a label for the layers that show the floorplan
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
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/interp_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/interp_core_layout.png"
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
    view.save_image(png, 1600, 420)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()

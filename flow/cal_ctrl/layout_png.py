"""Picture of the routed calibration logic"""

# Usage, from the project's root, after benches/calflow.py:
#   $PYTHON_EXE flow/cal_ctrl/layout_png.py [build/flow/results/sky130hd/cal_ctrl/base/6_final.gds] [doc/cal_ctrl_layout.png]

import sys

import klayout.lay as lay

# GDS layer, fill colour and a label of the routing layers, bottom up
LAYERS = [
    (67, 20, 0x9060c0, "local interconnect"),
    (68, 20, 0x4060ff, "metal1"),
    (69, 20, 0xe0a000, "metal2"),
    (70, 20, 0x00b0b0, "metal3"),
    (71, 20, 0x808080, "metal4"),
    (72, 20, 0xff60ff, "metal5"),
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/flow/results/sky130hd/cal_ctrl/base/6_final.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/cal_ctrl_layout.png"
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.clear_layers()

    # Fill each layer half see-through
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
    view.save_image(png, 720, 720)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()

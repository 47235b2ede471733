"""Draws the capacitor array's GDS as a small PNG for the docs (doc/cdac_array_layout.png).

    $PYTHON_EXE layout/plot_layout.py build/layout/cdac_array.gds doc/cdac_array_layout.png

Shows met1 (buses), met2 (bottom-plate tracks), met3 (bottom plates), the MIM layer, met4 (top-plate straps)
and met5 (spines), each in its own colour.
"""
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [  # (GDS layer, datatype, colour, name), drawn bottom up
    (68, 20, 0x808080, "met1"),
    (69, 20, 0x3060C0, "met2"),
    (70, 20, 0x40A040, "met3"),
    (75, 20, 0xE0A000, "capm"),
    (71, 20, 0xC03030, "met4"),
    (72, 20, 0x8040C0, "met5"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 560, 1200)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

# ============================================================================
# layout_png.py  draws doc/int1_layout.png from the int1 GDS
# ============================================================================

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "int1.gds"
OUTPUT = ROOT / "doc" / "int1_layout.png"
WIDTH, HEIGHT = 1000, 660

# GDS layer, datatype: fill colour
COLOURS = {
    (64, 20): 0x8080ff,   # nwell
    (65, 20): 0x00b000,   # diffusion
    (66, 20): 0xff3030,   # poly
    (68, 20): 0x5070ff,   # metal1
    (69, 20): 0xe040e0,   # metal2
    (70, 20): 0x00c0c0,   # metal3
    (89, 44): 0xffe070,   # MIM top plate
    (71, 20): 0xc09000,   # metal4
}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        colour = COLOURS.get((props.source_layer, props.source_datatype))
        props.visible = colour is not None
        if colour is not None:
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = 2
        view.set_layer_properties(layer, props)
        layer.next()

    view.zoom_fit()
    view.save_image(str(OUTPUT), WIDTH, HEIGHT)


if __name__ == "__main__":
    main()

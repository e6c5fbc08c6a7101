"""Plot of a drawn leaf's layout for the documents, drawn from the built GDS."""

import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour, hatched
LAYERS = [
    (64, 20, 0xb8c8ff, True),   # nwell
    (65, 20, 0x2ca02c, False),  # diffusion
    (65, 44, 0x98df8a, False),  # tap
    (66, 20, 0xd62728, False),  # poly
    (67, 20, 0x9467bd, False),  # li
    (68, 20, 0x1f4fd0, False),  # metal1
    (69, 20, 0xe377c2, False),  # metal2
    (70, 20, 0x17becf, True),   # metal3
    (71, 20, 0xff7f0e, True),   # metal4
    (89, 44, 0x555555, True),   # MIM top plate
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, hatched in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if hatched else 0
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # Keep the picture's aspect equal to the cell's, so no width is wasted.
    box = view.active_cellview().cell.dbbox()
    height = round(args.width * box.height() / box.width())
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()

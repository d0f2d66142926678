"""Write a small PNG of a GDS: python3 layout/plot.py IN.gds OUT.png [--width 800]"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 drawing layers, bottom to top: (layer, datatype, name, colour)
SKY130 = [
    (64, 18, "dnwell", 0x9a9a9a),
    (64, 20, "nwell", 0xd9c9a0),
    (65, 20, "diff", 0x3fae49),
    (65, 44, "tap", 0x2b7d33),
    (66, 20, "poly", 0xd93a3a),
    (66, 44, "licon", 0x5a2a2a),
    (67, 20, "li1", 0x9f6cd9),
    (67, 44, "mcon", 0x3a2a5a),
    (68, 20, "met1", 0x3a78d9),
    (68, 44, "via", 0x1a2a4a),
    (69, 20, "met2", 0xe08a2a),
    (69, 44, "via2", 0x4a2a0a),
    (70, 20, "met3", 0x2ab0b0),
    (70, 44, "via3", 0x0a3a3a),
    (71, 20, "met4", 0xc04aa0),
    (71, 44, "via4", 0x3a0a2a),
    (72, 20, "met5", 0x8a8a2a),
]

# the poly resistors' body marker, drawn as an outline
RESISTOR_MARKER = (66, 13)

# outlines of the cell boundary and of the fill block that marks the coils' reserved areas
OUTLINES = [
    (235, 4, "boundary", 0x606060),
    (62, 24, "fill block", 0x2a9a2a),
]


def parse_arguments():
    parser = argparse.ArgumentParser(description="Write a small PNG of a GDS layout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--cell", help="top cell to draw (default: the layout's only top cell)")
    return parser.parse_args()


def layer_properties(colour, name, source, fill=True):
    props = lay.LayerPropertiesNode()
    props.source = source
    props.name = name
    props.frame_color = colour
    props.fill_color = colour
    props.dither_pattern = 0 if fill else 1
    props.transparent = False
    props.width = 1
    return props


def main():
    args = parse_arguments()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.set_config("bitmap-oversampling", "1")

    index = view.load_layout(args.gds, False)
    cellview = view.cellview(index)
    layout = cellview.layout()

    tops = [cell for cell in layout.top_cells()]
    if args.cell:
        top = layout.cell(args.cell)
        if top is None:
            sys.exit(f"{args.gds} has no cell {args.cell}")
    elif len(tops) == 1:
        top = tops[0]
    else:
        sys.exit(f"{args.gds} has {len(tops)} top cells: name one with --cell")
    cellview.cell = top

    # Known layers get fixed colours; any other GDS falls back to KLayout's own palette.
    present = {(info.layer, info.datatype) for info in layout.layer_infos()}
    view.clear_layers()
    known = [entry for entry in SKY130 if (entry[0], entry[1]) in present]
    if known:
        for layer, datatype, name, colour in known:
            view.insert_layer(view.end_layers(),
                              layer_properties(colour, name, f"{layer}/{datatype}@{index + 1}"))
        if RESISTOR_MARKER in present:
            layer, datatype = RESISTOR_MARKER
            view.insert_layer(view.end_layers(),
                              layer_properties(0x000000, "res", f"{layer}/{datatype}@{index + 1}", False))
        for layer, datatype, name, colour in OUTLINES:
            if (layer, datatype) in present:
                props = layer_properties(colour, name, f"{layer}/{datatype}@{index + 1}", False)
                props.width = 2
                view.insert_layer(view.end_layers(), props)
    else:
        view.add_missing_layers()

    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    if box.empty():
        sys.exit(f"{args.gds}: cell {top.name} is empty")
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, box, False)
    print(f"{args.png}: {args.width} x {height} px, {top.name} {top.dbbox().width():.3f} x {top.dbbox().height():.3f} um")


if __name__ == "__main__":
    main()

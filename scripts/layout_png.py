"""velsense_core layout picture"""

import argparse
import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("layout_png.py: needs the klayout module (run it with $PYTHON_EXE)")

# Layers shown, from the bottom up; the implants and markers only clutter the picture
SHOWN = {
    (64, 20): "nwell", (65, 20): "diff", (65, 44): "tap", (66, 20): "poly",
    (67, 20): "li1", (68, 20): "met1", (69, 20): "met2", (70, 20): "met3",
    (71, 20): "met4", (89, 44): "capm", (66, 13): "rpm",
    (68, 5): "met1 label", (69, 5): "met2 label", (70, 5): "met3 label",
}


def main():
    parser = argparse.ArgumentParser(description="Draw velsense_core's GDS as a PNG.")
    parser.add_argument("--gds", default="build/layout/velsense_core.gds")
    parser.add_argument("--out", default="doc/img/layout.png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    # Check the inputs
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("layout_png.py: PDK_ROOT is not set")
    layer_file = os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (args.gds, layer_file):
        if not os.path.isfile(path):
            sys.exit(f"layout_png.py: {path} not found (run make layout first)")

    # Load the layout with the kit's colours
    print(f"layout_png.py: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(layer_file)
    view.max_hier()

    # Hide what is not in the list
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        key = (props.source_layer, props.source_datatype)
        if key not in SHOWN:
            props.visible = False
            view.set_layer_properties(iterator, props)
        iterator.next()

    # Write the picture at the layout's aspect ratio
    cell = view.active_cellview().cell
    box = cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box.enlarged(1.0, 1.0))
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    view.save_image(args.out, args.width, height)
    print(f"layout_png.py: wrote {args.out} ({args.width} x {height}, "
          f"{box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()

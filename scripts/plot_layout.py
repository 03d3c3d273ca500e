# ------------------------------------------------------------------
# plot_layout.py : PNG picture of a GDS layout
# ------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown, bottom to top (GDS layer, datatype)
SHOWN = [
    (64, 20),   # nwell
    (65, 20),   # diff
    (65, 44),   # tap
    (66, 20),   # poly
    (67, 20),   # li1
    (68, 20),   # met1
    (69, 20),   # met2
    (70, 20),   # met3
    (71, 20),   # met4
    (89, 44),   # capm
    (72, 20),   # met5
]


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS layout as a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no layout at {args.gds}")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"plot_layout: no layer properties at {lyp}")

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = int(args.width * box.height() / box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    shown = set(SHOWN)
    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in shown
    view.max_hier()
    view.zoom_box(box.enlarged(1.0))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()

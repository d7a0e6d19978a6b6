"""Picture of the drawn IF core"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "ifcore.gds")
PNG = os.path.join(ROOT, "doc", "ifcore_layout.png")
WIDTH = 1400

# drawn layers, bottom first: name, (layer, datatype), colour, dither pattern (1 is hollow)
LAYERS = [
    ("nwell", (64, 20), 0x808080, 1),
    ("diff", (65, 20), 0x7fc97f, 0),
    ("tap", (65, 44), 0x4d9a4d, 0),
    ("poly", (66, 20), 0xd7301f, 0),
    ("res_high_po", (66, 13), 0xff8c00, 0),
    ("met2", (69, 20), 0xe7298a, 5),
    ("met3", (70, 20), 0x1f78b4, 5),
    ("capm", (89, 44), 0xffd92f, 2),
    ("met4", (71, 20), 0x8c510a, 1),
]


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else GDS
    if not os.path.exists(path):
        sys.exit(f"no layout at {path}; run make layout first")
    print(f"reading {path}")

    # load the layout and show every level flat
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(path, False)
    view.clear_layers()
    for name, (layer, datatype), colour, dither in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # size the picture to the core's aspect
    box = view.cellview(index).cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {PNG} ({WIDTH} x {height} px, {os.path.getsize(PNG) // 1024} kB), core {box.width():.1f} x "
          f"{box.height():.1f} um")


if __name__ == "__main__":
    main()

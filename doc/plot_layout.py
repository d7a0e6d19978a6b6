"""Picture of a drawn cell"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# cell name: picture width in pixels; the small cells get a smaller picture
CELLS = {"ifcore": 1400, "gilbert": 900, "cmfb": 500, "bias": 800}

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
    cells = sys.argv[1:] or ["ifcore"]
    for cell in cells:
        if cell not in CELLS:
            sys.exit(f"no picture set up for {cell}; known cells: {', '.join(CELLS)}")
        plot(cell)


def plot(cell):
    path = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    png = os.path.join(ROOT, "doc", f"{cell}_layout.png")
    width = CELLS[cell]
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

    # size the picture to the cell's aspect
    box = view.cellview(index).cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {png} ({width} x {height} px, {os.path.getsize(png) // 1024} kB), {cell} {box.width():.1f} x "
          f"{box.height():.1f} um")


if __name__ == "__main__":
    main()

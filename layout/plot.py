"""Picture of a drawn block for the docs: $PYTHON_EXE layout/plot.py BLOCK writes doc/layout_BLOCK.png."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# drawn layers worth seeing, bottom to top; implants, markers and cuts only clutter a small picture
SHOWN = [
    ((64, 20), "nwell", 0xd8e8d0), ((65, 20), "diff", 0x3a9a3a), ((65, 44), "tap", 0x7a6a20),
    ((66, 20), "poly", 0xd03030), ((86, 20), "rpm", 0xf0b0b0), ((67, 20), "li", 0x9060c0),
    ((68, 20), "met1", 0x3070e0), ((69, 20), "met2", 0xe060c0), ((70, 20), "met3", 0x30b0b0),
    ((89, 44), "capm", 0x606060), ((71, 20), "met4", 0xe0a020),
]


def main(argv):
    if len(argv) != 1:
        print("usage: layout/plot.py BLOCK", file=sys.stderr)
        return 2
    block = argv[0]
    gds = os.path.join(ROOT, "build", "gds", f"{block}.gds")
    png = os.path.join(ROOT, "doc", f"layout_{block}.png")
    if not os.path.exists(gds):
        print(f"error: {os.path.relpath(gds, ROOT)} is missing; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (number, kind), name, colour in SHOWN:
        layer = lay.LayerPropertiesNode()
        layer.source = f"{number}/{kind}@1"
        layer.name = name
        layer.fill_color = layer.frame_color = colour
        layer.dither_pattern = 1 if name in ("nwell", "met3", "met4", "rpm") else 0
        view.insert_layer(view.end_layers(), layer)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    width = 900
    height = int(width * box.height() / box.width())
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {os.path.relpath(png, ROOT)}, {os.path.getsize(png) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

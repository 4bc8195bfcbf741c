# Renders the top cell of each GDS given to a PNG of the same name in the
# output folder, with the layers that show a floorplan: wells, diffusion,
# taps, poly and metal1 to metal4. Run by `make pictures` under $PYTHON_EXE:
#   render.py OUTDIR CELL.gds [CELL.gds ...]
# A missing or unreadable file, or a file without a top cell, fails.
import os
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer/datatype, colour and KLayout dither pattern (0 solid,
# 1 outline only, higher numbers hatched), drawn in this order
LAYERS = [
    ("nwell", 64, 20, 0x9999FF, 1),
    ("hvi", 75, 20, 0xFFCC00, 1),
    ("diff", 65, 20, 0x00CC66, 0),
    ("tap", 65, 44, 0x006633, 0),
    ("poly", 66, 20, 0xFF3333, 0),
    ("met1", 68, 20, 0x3366FF, 5),
    ("met2", 69, 20, 0xCC33CC, 9),
    ("met3", 70, 20, 0x33CCCC, 13),
    ("met4", 71, 20, 0xFF9900, 5),
]
PIXELS_PER_UM = 6
MAX_PIXELS = 2400


def stop(message):
    print(f"render: {message}")
    sys.exit(2)


def render(source, outdir):
    if not os.path.isfile(source):
        stop(f"{source} does not exist")
    layout = db.Layout()
    try:
        layout.read(source)
    except Exception as error:
        stop(f"cannot read {source}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        stop(f"{source} has {len(tops)} top cells, not one")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0:
        stop(f"{source}: {top.name} is empty")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, False)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = False
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(2, 2))
    scale = min(PIXELS_PER_UM, MAX_PIXELS / max(box.width(), box.height()))
    width = int((box.width() + 4) * scale)
    height = int((box.height() + 4) * scale)
    target = os.path.join(outdir, top.name + ".png")
    view.save_image(target, width, height)
    print(f"{target}: {top.name} {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")


def main(argv):
    if len(argv) < 3:
        stop("usage: render.py OUTDIR CELL.gds [CELL.gds ...]")
    outdir = argv[1]
    if not os.path.isdir(outdir):
        stop(f"{outdir} is not a folder")
    for source in argv[2:]:
        render(source, outdir)


if __name__ == "__main__":
    main(sys.argv)

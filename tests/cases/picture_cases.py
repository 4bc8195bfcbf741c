import sys

import klayout.db as db

# Each case is one top cell with a diffusion box of the given size in um,
# drawn in a subcell with poly across it, or no shapes at all.
CASES = {
    "small": (30.0, 12.0),
    "small_turned": (12.0, 30.0),
    "wide_at_limit": (400.0, 10.0),
    "wide_past": (401.0, 10.0),
    "tall_past": (10.0, 401.0),
    "empty": None,
}


def build(name, size, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(f"picture_{name}")
    if size is not None:
        width, height = size
        unit = layout.create_cell(f"unit_{name}")
        unit.shapes(layout.layer(65, 20)).insert(db.DBox(0, 0, width, height))
        unit.shapes(layout.layer(66, 20)).insert(db.DBox(width / 2 - 0.5, 0, width / 2 + 0.5, height))
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(-5, 3))))
    layout.write(f"{folder}/{name}.gds")


for name, size in CASES.items():
    build(name, size, sys.argv[1])

# two top cells
layout = db.Layout()
for name in ("picture_first", "picture_second"):
    layout.create_cell(name).shapes(layout.layer(65, 20)).insert(db.DBox(0, 0, 5, 5))
layout.write(f"{sys.argv[1]}/two_tops.gds")

import sys

import klayout.db as db

# Each case is a stimulator with one bridge switch at the origin and
# comparator transistors at the given offsets from the switch's lower left
# corner, in um. Distances are to the nearest point of the switch.
CASES = {
    "below_inside": [(0.0, -20.005)],
    "below_past": [(0.0, -19.995)],
    "diagonal_inside": [(-12.0, -16.01)],
    "diagonal_past": [(-12.0, -15.99)],
    "least_first": [(0.0, -19.99), (0.0, -30.0)],
    "least_second": [(0.0, -30.0), (0.0, -19.99)],
    "rotated_past": [("r90", 0.0, -19.99)],
    "narrow_switch": [(0.0, -30.0)],
    "no_comparator": [],
}
SIZE = 2.0  # comparator transistor, square


def build(name, offsets, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    diff = layout.layer(65, 20)
    poly = layout.layer(66, 20)
    top = layout.create_cell("sustim_stimulator")

    channel = layout.create_cell("sustim_channel")
    width = 15.0 if name == "narrow_switch" else 25.0
    channel.shapes(diff).insert(db.DBox(0, 0, width, 30))
    channel.shapes(poly).insert(db.DBox(-1, 10, width + 1, 10.5))
    top.insert(db.DCellInstArray(channel.cell_index(), db.DTrans()))

    if name != "no_comparator":
        comparator = layout.create_cell("sustim_comparator")
        for offset in offsets:
            rotated = offset[0] == "r90"
            x, y = offset[1:] if rotated else offset
            holder = layout.create_cell(f"unit_{len(list(comparator.each_inst()))}")
            holder.shapes(diff).insert(db.DBox(0, 0, SIZE, SIZE))
            holder.shapes(poly).insert(db.DBox(-0.5, 0.9, SIZE + 0.5, 1.1))
            # the unit's upper right corner sits at the offset
            if rotated:
                trans = db.DTrans(db.DTrans.R90, db.DVector(x, y - SIZE))
            else:
                trans = db.DTrans(db.DVector(x - SIZE, y - SIZE))
            comparator.insert(db.DCellInstArray(holder.cell_index(), trans))
        top.insert(db.DCellInstArray(comparator.cell_index(), db.DTrans()))
    layout.write(f"{folder}/{name}.gds")


for name, offsets in CASES.items():
    build(name, offsets, sys.argv[1])

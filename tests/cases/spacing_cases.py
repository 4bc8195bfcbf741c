import sys

import klayout.db as db

# Each case is a stimulator with one bridge switch at the origin and
# transistors at the given offsets from the switch's lower left corner, in
# um. Distances are to the nearest point of the switch.
COMPARATOR_CASES = {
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

# These add 1.8 V transistors to a comparator 40 um away, in the cell named
# (a leg inside the channel, or the top cell itself) and 5 V ones under hvi.
LOW_VOLTAGE_CASES = {
    "leg_inside": {"sustim_leg": [(0.0, -20.01)]},
    "leg_past": {"sustim_leg": [(0.0, -19.99)]},
    "top_past": {"sustim_stimulator": [(20.0, -19.99)]},
    "nearest_first": {"sustim_leg": [(0.0, -19.99), (0.0, -30.0)]},
    "nearest_second": {"sustim_leg": [(0.0, -30.0), (0.0, -19.99)]},
    "both_past": {"sustim_leg": [(0.0, -19.99), (10.0, -19.5)]},
    "thick_near": {"thick": [(0.0, -5.0)]},
    "no_low_voltage": {},
}
SIZE = 2.0  # transistor, square
ENCLOSURE = 0.18  # hvi past the diffusion


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.diff = self.layout.layer(65, 20)
        self.poly = self.layout.layer(66, 20)
        self.hvi = self.layout.layer(75, 20)
        self.top = self.layout.create_cell("sustim_stimulator")
        self.units = 0

    def channel(self, width):
        channel = self.layout.create_cell("sustim_channel")
        channel.shapes(self.diff).insert(db.DBox(0, 0, width, 30))
        channel.shapes(self.poly).insert(db.DBox(-1, 10, width + 1, 10.5))
        channel.shapes(self.hvi).insert(db.DBox(0, 0, width, 30).enlarged(ENCLOSURE, ENCLOSURE))
        self.top.insert(db.DCellInstArray(channel.cell_index(), db.DTrans()))
        return channel

    # one transistor in its own subcell, with its upper right corner at the offset
    def place(self, parent, offset, thick=False):
        rotated = offset[0] == "r90"
        x, y = offset[1:] if rotated else offset
        unit = self.layout.create_cell(f"unit_{self.units}")
        self.units += 1
        unit.shapes(self.diff).insert(db.DBox(0, 0, SIZE, SIZE))
        unit.shapes(self.poly).insert(db.DBox(-0.5, 0.9, SIZE + 0.5, 1.1))
        if thick:
            unit.shapes(self.hvi).insert(db.DBox(0, 0, SIZE, SIZE).enlarged(ENCLOSURE, ENCLOSURE))
        if rotated:
            trans = db.DTrans(db.DTrans.R90, db.DVector(x, y - SIZE))
        else:
            trans = db.DTrans(db.DVector(x - SIZE, y - SIZE))
        parent.insert(db.DCellInstArray(unit.cell_index(), trans))

    def comparator(self, offsets, thick=False):
        comparator = self.layout.create_cell("sustim_comparator")
        for offset in offsets:
            self.place(comparator, offset, thick)
        self.top.insert(db.DCellInstArray(comparator.cell_index(), db.DTrans()))

    def write(self, folder):
        self.layout.write(f"{folder}/{self.name}.gds")


for name, offsets in COMPARATOR_CASES.items():
    case = Case(name)
    case.channel(15.0 if name == "narrow_switch" else 25.0)
    if name != "no_comparator":
        case.comparator(offsets)
    case.write(sys.argv[1])

for name, cells in LOW_VOLTAGE_CASES.items():
    case = Case(name)
    channel = case.channel(25.0)
    case.comparator([(0.0, -40.0)], thick=name == "no_low_voltage")
    if "sustim_leg" in cells:
        leg = case.layout.create_cell("sustim_leg")
        for offset in cells["sustim_leg"]:
            case.place(leg, offset)
        channel.insert(db.DCellInstArray(leg.cell_index(), db.DTrans()))
    for offset in cells.get("sustim_stimulator", []):
        case.place(case.top, offset)
    for offset in cells.get("thick", []):
        case.place(case.top, offset, thick=True)
    case.write(sys.argv[1])

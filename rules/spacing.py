import os
import sys

import pya

LAYERS = {"diff": (65, 20), "poly": (66, 20)}  # GDS layer and datatype, as in sky130A_mr.drc
SWITCH_WIDTH = 20.0  # um of total gate width that makes a channel transistor a bridge switch
SPACING = 20.0  # um from any comparator transistor to any bridge switch
RULES = {"spacing.1": f"comparator transistor within {SPACING} um of a bridge switch"}


def stop(message):
    print(f"spacing: {message}")
    sys.exit(2)


def variable(name):
    value = globals().get(name)
    return value if isinstance(value, str) and value else None


# TRANSISTORS
# The diffusion islands that poly crosses, in every placement of one cell,
# in the top cell's coordinates, with the width of each gate.
def transistors(layout, top, cell_name):
    cell = layout.cell(cell_name)
    if cell is None:
        stop(f"{top.name} has no cell {cell_name}")
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
    poly_edges = regions["poly"].edges()
    found = []
    for island in regions["diff"].merged().each():
        gates = pya.Region(island) & regions["poly"]
        if not gates.is_empty():
            found.append((island, (gates.edges() & poly_edges).length() / 2))
    placed = []
    for path in top.begin_instances_rec():
        if path.inst_cell().name != cell_name:
            continue
        trans = path.trans() * path.inst_trans()
        placed += [(island.transformed(trans), width) for island, width in found]
    if not placed:
        stop(f"{top.name} places no transistor of {cell_name}")
    return placed


def main():
    source = variable("input")
    if source is None:
        stop("no input given, run with -rd input=FILE.gds")
    if not os.path.isfile(source):
        stop(f"{source} does not exist")
    layout = pya.Layout()
    try:
        layout.read(source)
    except Exception as error:
        stop(f"cannot read {source}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        stop(f"{source} has {len(tops)} top cells, expected one")
    top = tops[0]
    dbu = layout.dbu

    switches = [island for island, width in transistors(layout, top, "sustim_channel")
                if width * dbu > SWITCH_WIDTH]
    if not switches:
        stop(f"{top.name} has no bridge switch in sustim_channel")
    devices = transistors(layout, top, "sustim_comparator")

    # DISTANCE
    # Islands are compared point to polygon both ways, which gives the
    # least distance between two polygons that do not overlap.
    def distance(first, second):
        if first.bbox().overlaps(second.bbox()) and not (pya.Region(first) & pya.Region(second)).is_empty():
            return 0.0
        best = None
        for one, other in ((first, second), (second, first)):
            for edge in other.each_edge():
                for point in one.each_point_hull():
                    value = edge.euclidian_distance(point)
                    best = value if best is None else min(best, value)
        return best * dbu

    least = None
    for island, width in devices:
        for switch in switches:
            value = distance(island, switch)
            if least is None or value < least[0]:
                least = (value, island.bbox().center())
    value, centre = least
    print(f"spacing: comparator_um = {value:.3f}, {len(devices)} comparator transistors against"
          f" {len(switches)} bridge switches")
    if value < SPACING:
        print(f"spacing.1: comparator transistor at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) is"
              f" {value:.3f} um from a bridge switch, less than {SPACING:.3f} um")
        sys.exit(1)


main()

import os
import sys

import pya

LAYERS = {"diff": (65, 20), "poly": (66, 20), "hvi": (75, 20)}  # GDS layer and datatype, as in sky130A_mr.drc
SWITCH_WIDTH = 20.0  # um of total gate width that makes a channel transistor a bridge switch
SPACING = 20.0  # um from any comparator or 1.8 V transistor to any bridge switch
RULES = {
    "spacing.1": f"comparator transistor within {SPACING} um of a bridge switch",
    "spacing.2": f"1.8 V transistor within {SPACING} um of a bridge switch",
}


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


# A 1.8 V transistor is a diffusion island that poly crosses and hvi does
# not touch, the complement of the guard ring rule's 5 V transistors. A
# switch drawn without hvi therefore counts as one, 0 um from itself.
def low_voltage_transistors(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index))
    islands = regions["diff"].merged().interacting(regions["poly"])
    found = list(islands.not_overlapping(regions["hvi"].merged()).each())
    if not found:
        stop(f"{top.name} has no 1.8 V transistor")
    return found


# DISTANCE
# Islands are compared point to polygon both ways, which gives the least
# distance between two polygons that do not overlap.
def distance(first, second, dbu):
    if first.bbox().overlaps(second.bbox()) and not (pya.Region(first) & pya.Region(second)).is_empty():
        return 0.0
    best = None
    for one, other in ((first, second), (second, first)):
        for edge in other.each_edge():
            for point in one.each_point_hull():
                value = edge.euclidian_distance(point)
                best = value if best is None else min(best, value)
    return best * dbu


def nearest(island, switches, dbu):
    return min(distance(island, switch, dbu) for switch in switches)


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
    low_voltage = low_voltage_transistors(layout, top)
    missed = False

    # COMPARATOR
    value, centre = min(((nearest(island, switches, dbu), island.bbox().center()) for island, width in devices),
                        key=lambda pair: pair[0])
    print(f"spacing: comparator_um = {value:.3f}, {len(devices)} comparator transistors against"
          f" {len(switches)} bridge switches")
    if value < SPACING:
        print(f"spacing.1: comparator transistor at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) is"
              f" {value:.3f} um from a bridge switch, less than {SPACING:.3f} um")
        missed = True

    # 1.8 V TRANSISTORS
    found = sorted(((nearest(island, switches, dbu), island.bbox().center()) for island in low_voltage),
                   key=lambda pair: pair[0])
    print(f"spacing: low_voltage_um = {found[0][0]:.3f}, {len(low_voltage)} 1.8 V transistors against"
          f" {len(switches)} bridge switches")
    for value, centre in found:
        if value >= SPACING:
            break
        print(f"spacing.2: 1.8 V transistor at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) is"
              f" {value:.3f} um from a bridge switch, less than {SPACING:.3f} um")
        missed = True

    if missed:
        sys.exit(1)


main()

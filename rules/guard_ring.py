import os
import sys

import pya

LAYERS = {  # GDS layer and datatype, as in the kit's sky130A_mr.drc
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
SWITCH_WIDTH = 20.0  # um of total gate width, above which a collector ring is needed
CONTACT_PITCH = 2.0  # um along the ring between neighbouring contacts
RINGS = {"p": "p+ tap ring", "n": "n+ tap ring in n-well"}
RULES = {
    "guard.1": "5 V transistor not enclosed by a closed tap ring of its own type",
    "guard.2": f"contacts more than {CONTACT_PITCH} um apart along the own tap ring",
    "guard.3": f"bridge switch (over {SWITCH_WIDTH} um) not enclosed by a closed collector ring",
    "guard.4": f"contacts more than {CONTACT_PITCH} um apart along the collector ring",
}


def stop(message):
    print(f"guard: {message}")
    sys.exit(2)


def variable(name):
    value = globals().get(name)
    return value if isinstance(value, str) and value else None


# INPUT
def read(path):
    if not os.path.isfile(path):
        stop(f"{path} does not exist")
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        stop(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        stop(f"{path} has {len(tops)} top cells ({', '.join(cell.name for cell in tops)}), expected one")
    top = tops[0]
    if top.bbox().empty():
        stop(f"top cell {top.name} of {path} is empty")
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index))
    return layout, top, regions


# RINGS
# A ring is a merged tap polygon with a hole. A gap of any size opens the
# hole, so an open ring encloses nothing.
def rings_of(taps):
    rings = []
    for polygon in taps.merged().each():
        for hole in range(polygon.holes()):
            points = [(point.x, point.y) for point in polygon.each_point_hole(hole)]
            area = pya.Polygon([pya.Point(x, y) for x, y in points])
            rings.append({"ring": pya.Region(polygon), "hole": pya.Region(area), "points": points,
                          "size": area.area(), "gap": None})
    return rings


def innermost(rings, region):
    inside = [ring for ring in rings if (region - ring["hole"]).is_empty()]
    return min(inside, key=lambda ring: ring["size"]) if inside else None


# CONTACTS
# Each cut centre is projected onto the nearest point of the ring's inner
# boundary, and the distance between neighbours is the length of boundary
# between their projections, around corners and across the wrap-around.
# Coordinates are doubled so that cut centres stay whole numbers.
def widest_gap(ring, licon):
    if ring["gap"] is not None:
        return ring["gap"]
    points = [(2 * x, 2 * y) for x, y in ring["points"]]
    sides = list(zip(points, points[1:] + points[:1]))
    if any(x1 != x2 and y1 != y2 for (x1, y1), (x2, y2) in sides):
        stop("a tap ring has a diagonal inner edge, which this check does not measure")
    perimeter = sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in sides)
    places = []
    for cut in licon.inside(ring["ring"]).each():
        box = cut.bbox()
        x, y = box.left + box.right, box.bottom + box.top
        best = None
        start = 0
        for (x1, y1), (x2, y2) in sides:
            length = abs(x2 - x1) + abs(y2 - y1)
            along = min(max(((x - x1) * (x2 - x1) + (y - y1) * (y2 - y1)) // length, 0), length)
            px = x1 + along * (x2 - x1) // length
            py = y1 + along * (y2 - y1) // length
            distance = (x - px) ** 2 + (y - py) ** 2
            if best is None or distance < best[0]:
                best = (distance, start + along, (x, y))
            start += length
        places.append(best[1:])
    places.sort()
    if not places:
        ring["gap"] = (perimeter, None, None)
        return ring["gap"]
    following = places[1:] + [(places[0][0] + perimeter, places[0][1])]
    ring["gap"] = max((second[0] - first[0], first[1], second[1]) for first, second in zip(places, following))
    return ring["gap"]


# TRANSISTORS
# A transistor is one diffusion island under hvi that poly crosses, typed
# by its implant, so an NMOS drawn inside an n-well still needs a p+ ring.
# The width of a gate is half the length of its edges that lie on poly
# edges, which holds for a long narrow gate where the bbox would not.
def transistors(regions, dbu):
    poly_edges = regions["poly"].edges()
    found = []
    for island in regions["diff"].merged().overlapping(regions["hvi"]).each():
        body = pya.Region(island)
        gates = body & regions["poly"]
        if gates.is_empty():
            continue
        doubled = (gates.edges() & poly_edges).length()
        centre = island.bbox().center()
        if (body - regions["psdm"]).is_empty():
            kind = "p"
        elif (body - regions["nsdm"]).is_empty():
            kind = "n"
        else:
            stop(f"the diffusion at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) is not under one implant")
        found.append({"body": body, "island": island, "kind": kind, "doubled": doubled})
    return found


def check(layout, top, regions):
    dbu = layout.dbu
    taps = {
        "p": (regions["tap"] & regions["psdm"]) - regions["nwell"],
        "n": regions["tap"] & regions["nsdm"] & regions["nwell"],
    }
    rings = {kind: rings_of(region) for kind, region in taps.items()}
    pitch = round(2 * CONTACT_PITCH / dbu)
    switch = round(2 * SWITCH_WIDTH / dbu)

    def um(x, y):
        return f"({x * dbu:.3f}, {y * dbu:.3f})"

    def contacts(rule, ring, name, where):
        gap, first, second = widest_gap(ring, regions["licon"])
        if first is None:
            return [(rule, f"{where} has no contact on its {name}")]
        if gap > pitch:
            return [(rule, f"{where} has contacts {gap * dbu / 2:.3f} um apart along its {name}, more than"
                     f" {CONTACT_PITCH:.3f} um (between the contacts at {um(first[0] / 2, first[1] / 2)}"
                     f" and {um(second[0] / 2, second[1] / 2)})")]
        return []

    misses = []
    devices = transistors(regions, dbu)
    switches = 0
    for device in devices:
        kind = device["kind"]
        other = "p" if kind == "n" else "n"
        centre = device["island"].bbox().center()
        where = (f"5 V {kind.upper()}MOS of {device['doubled'] * dbu / 2:.2f} um at"
                 f" {um(centre.x, centre.y)}")
        found = []
        own = innermost(rings[other], device["body"])
        if own is None:
            found.append(("guard.1", f"{where} is not enclosed by a closed {RINGS[other]}"))
        else:
            found += contacts("guard.2", own, RINGS[other], where)

        # BRIDGE SWITCHES
        if device["doubled"] > switch:
            switches += 1
            collector = innermost(rings[kind], own["ring"] if own else device["body"])
            name = RINGS[kind].replace("tap", "collector")
            if collector is None:
                found.append(("guard.3", f"{where} is a bridge switch, but is not enclosed by a closed"
                              f" {name} outside its own ring"))
            else:
                found += contacts("guard.4", collector, name, where)
        misses += [(rule, text, device["island"]) for rule, text in found]
    return devices, switches, misses


# REPORT
def save(path, layout, top, source, misses):
    database = pya.ReportDatabase("guard_ring")
    database.original_file = source
    database.top_cell_name = top.name
    cell = database.create_cell(top.name)
    categories = {}
    for rule, text, island in misses:
        if rule not in categories:
            categories[rule] = database.create_category(rule)
            categories[rule].description = RULES[rule]
        item = database.create_item(cell.rdb_id(), categories[rule].rdb_id())
        item.add_value(island.to_dtype(layout.dbu))
        item.add_value(text)
    database.save(path)


def main():
    source = variable("input")
    if source is None:
        stop("no input given, run with -rd input=FILE.gds")
    layout, top, regions = read(source)
    devices, switches, misses = check(layout, top, regions)
    if not devices:
        stop(f"top cell {top.name} of {source} has no 5 V transistor to check")
    for rule, text, island in misses:
        print(f"{rule}: {text}")
    if variable("report"):
        save(variable("report"), layout, top, source, misses)
    if misses:
        print(f"guard: {top.name} has {len(misses)} misses in {len(devices)} 5 V transistors")
        sys.exit(1)
    print(f"guard: {top.name} clean, {len(devices)} 5 V transistors checked, {switches} of them bridge switches")


main()

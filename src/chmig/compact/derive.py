from numbers import Integral

import klayout.db as kdb

GRID = 5
PASSES = 12
SOURCES = ("ndiff", "pdiff", "ntap", "ptap", "poly_contacts")
LAYERS = {"NSDM": "nsdm", "PSDM": "psdm", "NPC": "npc"}
STANDARD_CELL_TABLE = "min_sc"
EUCLIDIAN = kdb.Region.Euclidian


class DeriveError(ValueError):
    pass


def derive_layers(shapes, boundary, table, drawn=None):
    """NSDM, PSDM, NPC and STDCELL of a slice, derived again from its moved diffusion and contacts.

    shapes maps "ndiff", "pdiff", "ntap", "ptap" and "poly_contacts" to lists of
    (left, bottom, right, top) boxes in nm. drawn may map "NSDM", "PSDM" and "NPC" to the boxes
    that the source drawing holds; the implants as a pair, and NPC, are kept as drawn wherever
    they still meet every check below, so a drawing that already meets its rules keeps them.
    Every layer comes back as a sorted list of non-overlapping boxes inside the boundary.
    """
    frame = read_box(boundary, "boundary")
    sources = read_shapes(shapes, frame)
    rules = read_rules(table)
    kept = read_drawn(drawn, frame)

    n_source = sources["ndiff"] + sources["ntap"]
    p_source = sources["pdiff"] + sources["ptap"]
    try:
        nsdm, psdm = kept["NSDM"], kept["PSDM"]
        checked_implants(nsdm, psdm, n_source, p_source, frame, rules)
    except DeriveError:
        nsdm, psdm = implants(n_source, p_source, frame, rules)
    try:
        npc = kept["NPC"]
        checked_npc(npc, sources["poly_contacts"], frame, rules)
    except DeriveError:
        npc = sources["poly_contacts"].sized(rules["NPC"][0]) & kdb.Region(frame)
        npc = settled(npc, kdb.Region(), frame, rules["NPC"])

    # checks
    checked_implants(nsdm, psdm, n_source, p_source, frame, rules)
    checked_npc(npc, sources["poly_contacts"], frame, rules)

    layers = {"NSDM": nsdm, "PSDM": psdm, "NPC": npc}
    derived = {name: boxes(name, layer) for name, layer in layers.items()}
    derived["STDCELL"] = [corners(frame)] if table.name == STANDARD_CELL_TABLE else []
    return derived


def checked_implants(nsdm, psdm, n_source, p_source, frame, rules):
    if (nsdm + psdm).is_empty() and not (n_source + p_source).is_empty():
        raise DeriveError("no implant drawn")
    check("NSDM", nsdm, frame, rules["NSDM"])
    check("PSDM", psdm, frame, rules["PSDM"])
    enclosed("NSDM", nsdm, n_source, psdm, rules["NSDM"][0])
    enclosed("PSDM", psdm, p_source, nsdm, rules["PSDM"][0])


def checked_npc(npc, poly_contacts, frame, rules):
    if npc.is_empty() and not poly_contacts.is_empty():
        raise DeriveError("no NPC drawn")
    check("NPC", npc, frame, rules["NPC"])
    enclosed("NPC", npc, poly_contacts, kdb.Region(), rules["NPC"][0])


# inputs

def read_box(value, where):
    if not isinstance(value, (tuple, list)) or len(value) != 4:
        raise DeriveError(f"{where}: {value!r} is not a (left, bottom, right, top) box")
    if not all(isinstance(number, Integral) and not isinstance(number, bool) for number in value):
        raise DeriveError(f"{where}: {value!r} has a coordinate that is not a whole number of nm")
    left, bottom, right, top = (int(number) for number in value)
    if right <= left or top <= bottom:
        raise DeriveError(f"{where}: {value!r} has no area")
    if any(number % GRID for number in (left, bottom, right, top)):
        raise DeriveError(f"{where}: {value!r} is off the {GRID} nm grid")
    return kdb.Box(left, bottom, right, top)


def read_shapes(shapes, frame):
    if not isinstance(shapes, dict):
        raise DeriveError(f"shapes: expected a dict of box lists, got {type(shapes).__name__}")
    missing = [key for key in SOURCES if key not in shapes]
    if missing:
        raise DeriveError(f"shapes: no {', '.join(missing)}")
    unknown = sorted(str(key) for key in shapes if key not in SOURCES)
    if unknown:
        raise DeriveError(f"shapes: unknown {', '.join(unknown)}, expected {', '.join(SOURCES)}")

    regions = {}
    for key in SOURCES:
        if not isinstance(shapes[key], (list, tuple)):
            raise DeriveError(f"{key}: expected a list of boxes, got {type(shapes[key]).__name__}")
        region = kdb.Region()
        for index, value in enumerate(shapes[key]):
            box = read_box(value, f"{key} box {index}")
            if not frame.contains(box.p1) or not frame.contains(box.p2):
                raise DeriveError(f"{key} box {index}: {value!r} lies outside the boundary {corners(frame)}")
            region.insert(box)
        regions[key] = region.merged()
    return regions


def read_drawn(drawn, frame):
    regions = {name: kdb.Region() for name in LAYERS}
    if drawn is None:
        return regions
    if not isinstance(drawn, dict) or set(drawn) - set(LAYERS):
        raise DeriveError(f"drawn: expected a dict of box lists for {', '.join(LAYERS)}")
    for name, values in drawn.items():
        if not isinstance(values, (list, tuple)):
            raise DeriveError(f"drawn {name}: expected a list of boxes, got {type(values).__name__}")
        for index, value in enumerate(values):
            regions[name].insert(read_box(value, f"drawn {name} box {index}"))
        regions[name].merge()
    return regions


def read_rules(table):
    rules = {}
    for name, key in LAYERS.items():
        try:
            grow, bridge = table.grow[key], table.data["bridge"][key]
        except (KeyError, TypeError, AttributeError):
            raise DeriveError(f"{name}: rule table has no grow or bridge value for {key}") from None
        for value in (grow, bridge):
            if not isinstance(value, Integral) or isinstance(value, bool) or value <= 0 or value % GRID:
                raise DeriveError(f"{name}: rule table gives {key} {value!r}, not a positive multiple of {GRID} nm")
        # the bridge value is the layer's width and its spacing alike
        rules[name] = (grow, bridge, bridge)
    return rules


# derivation

def implants(n_source, p_source, frame, rules):
    whole = kdb.Region(frame)
    nsdm = n_source.sized(rules["NSDM"][0]) & whole
    psdm = p_source.sized(rules["PSDM"][0]) & whole
    overlap = nsdm & psdm
    if not overlap.is_empty():
        nsdm, psdm = shared(nsdm - overlap, psdm - overlap, overlap)

    spacing = max(rules["NSDM"][2], rules["PSDM"][2])
    for _ in range(PASSES):
        before = (nsdm.dup(), psdm.dup())
        nsdm = settled(nsdm, psdm, frame, rules["NSDM"])
        psdm = settled(psdm, nsdm, frame, rules["PSDM"])
        nsdm, psdm = shared(nsdm, psdm, closed(nsdm + psdm, spacing) & whole)
        if (nsdm ^ before[0]).is_empty() and (psdm ^ before[1]).is_empty():
            break
    return nsdm, psdm


def settled(layer, blocked, frame, rule):
    _, width, spacing = rule
    whole = kdb.Region(frame)
    for _ in range(PASSES):
        before = layer.dup()
        # a shape that ends closer to the edge than the spacing is carried onto it, so that
        # a slice abutted without mirroring never faces it across less than the spacing
        layer = layer + (carried(layer, frame, spacing) - blocked)
        layer = layer + ((closed(layer, spacing) & whole) - blocked)

        # width and corner faults that closing leaves
        faults = layer.width_check(width, False, EUCLIDIAN) + layer.space_check(spacing, False, EUCLIDIAN)
        patches = kdb.Region()
        for fault in faults.each():
            patches.insert(patch(fault, width, frame))
        layer = (layer + (patches - blocked)).merged()
        if (layer ^ before).is_empty():
            break
    return layer


def carried(layer, frame, reach):
    # every part within reach of a side is extended onto that side
    whole = kdb.Region(frame)
    extended = kdb.Region()
    for dx, dy in ((-1, 0), (1, 0), (0, -1), (0, 1)):
        rim = whole - whole.moved(-dx * reach, -dy * reach)
        extended += (layer & rim).minkowski_sum(kdb.Edge(0, 0, dx * reach, dy * reach))
    return (extended & whole).merged()


def closed(layer, spacing):
    # one nm short of half the spacing, so that a gap of exactly the spacing stays open
    reach = (spacing + 1) // 2 - 1
    return layer.sized(reach).sized(-reach)


def shared(first, second, free):
    """Grow both layers into free a grid step at a time, along x first and then along y.

    A strip that both reach in the same step goes to the second layer, so an odd gap is split
    the same way whichever side each layer is on.
    """
    free = free - first - second
    for dx, dy in ((GRID, 0), (0, GRID)):
        while not free.is_empty():
            second_step = second.sized(dx, dy, 2) & free
            first_step = (first.sized(dx, dy, 2) & free) - second_step
            if second_step.is_empty() and first_step.is_empty():
                break
            second = (second + second_step).merged()
            first = (first + first_step).merged()
            free = free - second_step - first_step
    return first, second


def patch(fault, width, frame):
    """Box that mends a width or space fault, from the box between its two edges.

    Facing edges give that box stretched to the width. Edges that meet only corner to corner
    give it grown by the width on every side, because a bridge only the width wide leaves a
    diagonal neck that is narrower still.
    """
    first, second = fault.first.bbox(), fault.second.bbox()
    left, right = sorted((min(first.right, second.right), max(first.left, second.left)))
    bottom, top = sorted((min(first.top, second.top), max(first.bottom, second.bottom)))
    facing = (max(first.left, second.left) < min(first.right, second.right)
              or max(first.bottom, second.bottom) < min(first.top, second.top))
    if not facing:
        return kdb.Box(left - width, bottom - width, right + width, top + width) & frame
    left, right = stretched(left, right, width, frame.left, frame.right)
    bottom, top = stretched(bottom, top, width, frame.bottom, frame.top)
    return kdb.Box(left, bottom, right, top) & frame


def stretched(low, high, width, frame_low, frame_high):
    if high - low < width:
        low = (low + high - width) // 2 // GRID * GRID
        high = low + width
    shift = max(frame_low - low, 0) - max(high - frame_high, 0)
    return low + shift, high + shift


# checks

def place(box):
    return f"({box.left}, {box.bottom})-({box.right}, {box.top})"


def check(name, layer, frame, rule):
    _, width, spacing = rule
    for label, limit, faults in (
        ("width", width, layer.width_check(width, False, EUCLIDIAN)),
        ("spacing", spacing, layer.space_check(spacing, False, EUCLIDIAN)),
    ):
        for fault in faults.each():
            raise DeriveError(f"{name}: {label} {fault.distance()} nm, below {limit} nm, at {place(fault.bbox())}")

    outside = layer - kdb.Region(frame)
    if not outside.is_empty():
        raise DeriveError(f"{name}: reaches outside the boundary at {place(outside.bbox())}")
    short = carried(layer, frame, spacing) - layer
    if not short.is_empty():
        raise DeriveError(f"{name}: stops short of the boundary, closer than {spacing} nm, "
                          f"at {place(short.bbox())}")
    off_grid = layer.grid_check(GRID, GRID)
    if not off_grid.is_empty():
        raise DeriveError(f"{name}: vertex off the {GRID} nm grid at {place(off_grid.bbox())}")


def enclosed(name, layer, source, other, grow):
    uncovered = source - layer
    if not uncovered.is_empty():
        raise DeriveError(f"{name}: leaves {place(uncovered.bbox())} of what it must cover uncovered")
    crossed = layer & other
    if not crossed.is_empty():
        raise DeriveError(f"{name}: overlaps the other implant at {place(crossed.bbox())}")
    for fault in layer.enclosing_check(source, grow, False, EUCLIDIAN).each():
        raise DeriveError(f"{name}: encloses by {fault.distance()} nm, below its grow of {grow} nm, "
                          f"at {place(fault.bbox())}")


def boxes(name, layer):
    found = []
    for polygon in layer.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_simple).each():
        if not polygon.is_box():
            raise DeriveError(f"{name}: piece {polygon} is not a rectangle")
        found.append(corners(polygon.bbox()))
    return sorted(found)


def corners(box):
    return (box.left, box.bottom, box.right, box.top)

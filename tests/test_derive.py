import copy
import importlib.util

import klayout.db as kdb
import pytest

from conftest import ROOT
from chmig.compact.derive import GRID, DeriveError, derive_layers
from chmig.geometry.draw import load_template
from chmig.rules import relaxed
from chmig.rules.table import RuleTable

MARGINS = ROOT / "rules" / "margins.toml"
SOURCE = ROOT / "templates" / "source.toml"
SOURCES = ("ndiff", "pdiff", "ntap", "ptap", "poly_contacts")
KEYS = {"NSDM": "nsdm", "PSDM": "psdm", "NPC": "npc"}
BOUNDARY = (0, 0, 8000, 6000)
SIDES = ("left", "bottom", "right", "top")


@pytest.fixture(scope="session")
def tables(rules_dir, tmp_path_factory):
    out = tmp_path_factory.mktemp("derive") / "relaxed.json"
    argv = ["--min", str(rules_dir / "min.json"), "--margins", str(MARGINS), "-o", str(out)]
    assert relaxed.cli(argv) == 0
    found = {name: RuleTable.load(rules_dir / f"{name}.json") for name in ("min_sc", "min")}
    found["relaxed"] = RuleTable.load(out)
    return found


@pytest.fixture(scope="session")
def table(tables):
    return tables["min_sc"]


def grow(table, layer):
    return table.grow[KEYS[layer]]


def bridge(table, layer):
    return table.data["bridge"][KEYS[layer]]


def derive(table, boundary=BOUNDARY, **layers):
    shapes = {key: [] for key in SOURCES}
    shapes.update(layers)
    return derive_layers(shapes, boundary, table)


def grown(box, amount):
    left, bottom, right, top = box
    return (left - amount, bottom - amount, right + amount, top + amount)


def transposed(box):
    left, bottom, right, top = box
    return (bottom, left, top, right)


def oriented(axis, boxes):
    return sorted(transposed(box) for box in boxes) if axis == "y" else sorted(boxes)


def region(boxes):
    found = kdb.Region()
    for box in boxes:
        found.insert(kdb.Box(*box))
    return found.merged()


def assert_kit_clean(result, table, boundary=BOUNDARY):
    frame = kdb.Region(kdb.Box(*boundary))
    for layer in KEYS:
        boxes = result[layer]
        merged = region(boxes)
        assert sum((box[2] - box[0]) * (box[3] - box[1]) for box in boxes) == merged.area(), f"{layer} overlaps itself"
        assert (merged - frame).is_empty(), f"{layer} leaves the boundary"
        assert all(value % GRID == 0 for box in boxes for value in box), f"{layer} off grid"
        limit = bridge(table, layer)
        assert merged.width_check(limit, False, kdb.Region.Euclidian).is_empty(), f"{layer} narrower than {limit}"
        assert merged.space_check(limit, False, kdb.Region.Euclidian).is_empty(), f"{layer} closer than {limit}"
    assert (region(result["NSDM"]) & region(result["PSDM"])).is_empty()


# growth

@pytest.mark.parametrize("key, layer", [
    ("ndiff", "NSDM"),
    ("ntap", "NSDM"),
    ("pdiff", "PSDM"),
    ("ptap", "PSDM"),
    ("poly_contacts", "NPC"),
])
def test_lone_shape_is_enclosed_by_exactly_the_grow(table, key, layer):
    box = (3000, 2000, 3500, 2600) if key != "poly_contacts" else (3000, 2000, 3170, 2170)
    result = derive(table, **{key: [box]})
    assert result[layer] == [grown(box, grow(table, layer))]
    assert all(not result[other] for other in KEYS if other != layer)
    assert_kit_clean(result, table)


def test_grown_piece_exactly_the_width_is_kept(table):
    amount, width = grow(table, "NSDM"), bridge(table, "NSDM")
    box = (3000, 2000, 3000 + width - 2 * amount, 2600)
    assert derive(table, ndiff=[box])["NSDM"] == [grown(box, amount)]


def test_narrow_piece_is_grown_to_the_width_about_its_middle(table):
    amount, width = grow(table, "NSDM"), bridge(table, "NSDM")
    box = (3000, 2000, 3000 + width - 2 * amount - 2 * GRID, 2600)
    left, bottom, right, top = grown(box, amount)
    result = derive(table, ndiff=[box])
    assert result["NSDM"] == [(left - GRID, bottom, right + GRID, top)]
    assert_kit_clean(result, table)


# gaps and notches

@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("past", [-GRID, 0, GRID])
def test_gap_below_the_spacing_is_closed(table, axis, past):
    amount, spacing = grow(table, "NSDM"), bridge(table, "NSDM")
    first = (2000, 2000, 2500, 2600)
    start = 2500 + 2 * amount + spacing + past
    second = (start, 2000, start + 500, 2600)
    result = derive(table, oriented(axis, [BOUNDARY])[0], ndiff=oriented(axis, [first, second]))

    if past < 0:
        expected = [(first[0] - amount, first[1] - amount, second[2] + amount, second[3] + amount)]
    else:
        expected = [grown(first, amount), grown(second, amount)]
    assert result["NSDM"] == oriented(axis, expected)
    assert_kit_clean(result, table, oriented(axis, [BOUNDARY])[0])


@pytest.mark.parametrize("past", [-GRID, GRID])
def test_notch_below_the_spacing_is_closed(table, past):
    amount, spacing = grow(table, "NSDM"), bridge(table, "NSDM")
    start = 2500 + 2 * amount + spacing + past
    legs = [(2000, 2000, 2500, 3500), (start, 2000, start + 500, 3500)]
    base = (2500, 2000, start, 2200)
    result = derive(table, ndiff=legs + [base])
    outline = (2000 - amount, 2000 - amount, start + 500 + amount, 3500 + amount)
    notch = kdb.Box(2500 + amount, 2200 + amount, start - amount, 3500 + amount)

    covered = region(result["NSDM"])
    if past < 0:
        assert result["NSDM"] == [outline]
    else:
        assert (covered & kdb.Region(notch)).is_empty()
        assert (covered ^ (kdb.Region(kdb.Box(*outline)) - kdb.Region(notch))).is_empty()
    assert_kit_clean(result, table)


def corner_gaps(spacing):
    gap = 0
    while 2 * (gap + GRID) ** 2 < spacing ** 2:
        gap += GRID
    return gap, gap + GRID


@pytest.mark.parametrize("apart", [False, True])
def test_corner_to_corner_gap_below_the_spacing_is_bridged(table, apart):
    amount, spacing = grow(table, "NSDM"), bridge(table, "NSDM")
    gap = corner_gaps(spacing)[apart]
    first = (1000, 1000, 2000, 2000)
    start = 2000 + 2 * amount + gap
    second = (start, start, start + 500, start + 500)
    result = derive(table, ndiff=[first, second])

    if apart:
        assert result["NSDM"] == [grown(first, amount), grown(second, amount)]
    else:
        # one block over the corners, since a bridge only the width wide leaves a narrower diagonal neck
        corner = 2000 + amount
        block = grown((corner, corner, corner + gap, corner + gap), bridge(table, "NSDM"))
        expected = region([grown(first, amount), grown(second, amount), block])
        assert (region(result["NSDM"]) ^ expected).is_empty()
    assert_kit_clean(result, table)


# slice boundary

def near(side, distance, size, boundary=BOUNDARY):
    left, bottom, right, top = boundary
    x, y = (left + right) // 2 // GRID * GRID, (bottom + top) // 2 // GRID * GRID
    return {
        "left": (left + distance, y, left + distance + size, y + size),
        "bottom": (x, bottom + distance, x + size, bottom + distance + size),
        "right": (right - distance - size, y, right - distance, y + size),
        "top": (x, top - distance - size, x + size, top - distance),
    }[side]


@pytest.mark.parametrize("key, layer, size", [("ndiff", "NSDM", 500), ("poly_contacts", "NPC", 170)])
@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("past", [-GRID, GRID])
def test_shape_inside_the_spacing_is_carried_to_the_boundary(table, key, layer, size, side, past):
    amount, spacing = grow(table, layer), bridge(table, layer)
    ends = spacing + past
    box = near(side, ends + amount, size)
    result = derive(table, **{key: [box]})

    expected = list(grown(box, amount))
    index = SIDES.index(side)
    if past < 0:
        expected[index] = BOUNDARY[index]
    assert result[layer] == [tuple(expected)]
    assert_kit_clean(result, table)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("past", [0, -GRID])
def test_diffusion_closer_than_the_grow_to_the_boundary_is_refused(table, side, past):
    amount = grow(table, "NSDM")
    box = near(side, amount + past, 500)
    if past < 0:
        with pytest.raises(DeriveError, match=rf"NSDM: encloses by {amount + past} nm"):
            derive(table, ndiff=[box])
    else:
        expected = list(grown(box, amount))
        expected[SIDES.index(side)] = BOUNDARY[SIDES.index(side)]
        assert derive(table, ndiff=[box])["NSDM"] == [tuple(expected)]


@pytest.mark.parametrize("key, layer, size", [("ndiff", "NSDM", 500), ("poly_contacts", "NPC", 170)])
def test_plain_abutment_keeps_the_spacing(table, key, layer, size):
    amount, spacing = grow(table, layer), bridge(table, layer)
    kept = near("left", spacing // 2 + amount, size)
    carried = near("right", spacing // 2 - GRID + amount, size)
    result = derive(table, **{key: [kept, carried]})

    width = BOUNDARY[2] - BOUNDARY[0]
    row = region(result[layer]) + region(result[layer]).moved(width, 0)
    assert row.space_check(spacing, False, kdb.Region.Euclidian).is_empty()


# n and p implants

def side_by_side(n_first, gap, amount):
    left = (2000, 2000, 2500, 2600)
    start = 2500 + 2 * amount + gap
    right = (start, 2000, start + 500, 2600)
    return (left, right) if n_first else (right, left)


def shares(gap):
    # the grid step left over from an odd gap goes to PSDM
    p_share = -(-gap // (2 * GRID)) * GRID
    return gap - p_share, p_share


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("n_first", [True, False])
@pytest.mark.parametrize("gap", [200, 205, "below", "at"])
def test_gap_between_n_and_p_is_shared_in_the_middle(table, axis, n_first, gap):
    amount, spacing = grow(table, "NSDM"), bridge(table, "NSDM")
    gap = {"below": spacing - GRID, "at": spacing}.get(gap, gap)
    ndiff, pdiff = side_by_side(n_first, gap, amount)
    boundary = oriented(axis, [BOUNDARY])[0]
    result = derive(table, boundary, ndiff=oriented(axis, [ndiff]), pdiff=oriented(axis, [pdiff]))

    nsdm, psdm = list(grown(ndiff, amount)), list(grown(pdiff, amount))
    if gap < spacing:
        n_share, p_share = shares(gap)
        (low, low_share), (high, high_share) = ((nsdm, n_share), (psdm, p_share))[::1 if n_first else -1]
        low[2] += low_share
        high[0] -= high_share
        assert low[2] == high[0]
    assert result["NSDM"] == oriented(axis, [tuple(nsdm)])
    assert result["PSDM"] == oriented(axis, [tuple(psdm)])
    assert_kit_clean(result, table, boundary)


@pytest.mark.parametrize("n_first", [True, False])
def test_diffusions_twice_the_grow_apart_butt_in_the_middle(table, n_first):
    amount = grow(table, "NSDM")
    ndiff, pdiff = side_by_side(n_first, 0, amount)
    result = derive(table, ndiff=[ndiff], pdiff=[pdiff])
    assert result["NSDM"] == [grown(ndiff, amount)]
    assert result["PSDM"] == [grown(pdiff, amount)]
    assert_kit_clean(result, table)


@pytest.mark.parametrize("n_first", [True, False])
def test_overlap_that_takes_the_grow_from_a_diffusion_is_refused(table, n_first):
    amount = grow(table, "NSDM")
    ndiff, pdiff = side_by_side(n_first, -GRID, amount)
    short = rf"(NSDM|PSDM): encloses by {amount - GRID} nm, below its grow of {amount} nm, at \(\d+, \d+\)"
    with pytest.raises(DeriveError, match=short):
        derive(table, ndiff=[ndiff], pdiff=[pdiff])


def diagonal(n_first, rise):
    low, high = (1000, 1000, 2000, 2000), (2200, 2000 + rise, 3000, 3000)
    return (low, high) if n_first else (high, low)


@pytest.mark.parametrize("n_first", [True, False])
def test_diagonal_overlap_is_split_in_the_middle(table, n_first):
    amount = grow(table, "NSDM")
    assert amount == 125, "the expected boxes below are worked out for a 125 nm grow"
    ndiff, pdiff = diagonal(n_first, 200)
    result = derive(table, ndiff=[ndiff], pdiff=[pdiff])

    low = [(875, 875, 2125, 2075), (875, 2075, 2100, 2125)]
    high = [(2075, 2125, 3125, 3125), (2100, 2075, 3125, 2125)]
    assert result["NSDM"] == (low if n_first else high)
    assert result["PSDM"] == (high if n_first else low)
    assert_kit_clean(result, table)


@pytest.mark.parametrize("n_first", [True, False])
def test_diagonal_overlap_short_of_the_grow_is_refused(table, n_first):
    ndiff, pdiff = diagonal(n_first, 200 - GRID)
    with pytest.raises(DeriveError, match=r"(NSDM|PSDM): encloses by"):
        derive(table, ndiff=[ndiff], pdiff=[pdiff])


# NPC

@pytest.mark.parametrize("past", [-GRID, 0])
def test_npc_joins_poly_contacts_closer_than_its_spacing(table, past):
    amount, spacing = grow(table, "NPC"), bridge(table, "NPC")
    first = (3000, 2000, 3170, 2170)
    start = 3170 + 2 * amount + spacing + past
    second = (start, 2000, start + 170, 2170)
    result = derive(table, poly_contacts=[first, second])

    if past < 0:
        assert result["NPC"] == [(first[0] - amount, first[1] - amount, second[2] + amount, second[3] + amount)]
    else:
        assert result["NPC"] == [grown(first, amount), grown(second, amount)]
    assert not result["NSDM"] and not result["PSDM"]
    assert_kit_clean(result, table)


# standard-cell marker

def test_marker_covers_the_boundary_for_min_sc_without_devices(tables):
    assert derive(tables["min_sc"])["STDCELL"] == [BOUNDARY]


@pytest.mark.parametrize("name", ["min", "relaxed"])
def test_no_marker_outside_min_sc(tables, name):
    devices = {"ndiff": [(2000, 1000, 2420, 1650)], "pdiff": [(2000, 3500, 2420, 4500)]}
    result = derive(tables[name], **devices)
    assert result["STDCELL"] == []
    assert result["NSDM"] and result["PSDM"]


# garbled input

@pytest.mark.parametrize("key", SOURCES)
def test_missing_key_is_refused(table, key):
    shapes = {name: [] for name in SOURCES if name != key}
    with pytest.raises(DeriveError, match=key):
        derive_layers(shapes, BOUNDARY, table)


def test_unknown_key_is_refused(table):
    shapes = {name: [] for name in SOURCES}
    shapes["poly_contact"] = [(3000, 2000, 3170, 2170)]
    with pytest.raises(DeriveError, match="poly_contact"):
        derive_layers(shapes, BOUNDARY, table)


@pytest.mark.parametrize("box", [
    (3000, 2000, 3500),
    (3000, 2000, 3500, 2600, 0),
    "3000 2000 3500 2600",
    (3000.0, 2000, 3500, 2600),
    (3000, 2000, True, 2600),
    (3000, 2000, 3000, 2600),
    (3000, 2600, 3500, 2000),
    (3000, 2000, 3502, 2600),
    (7800, 2000, 8200, 2600),
])
def test_garbled_box_is_refused(table, box):
    with pytest.raises(DeriveError, match="ndiff box 1"):
        derive(table, ndiff=[(1000, 1000, 1500, 1500), box])


@pytest.mark.parametrize("boundary", [None, (0, 0, 8000), (0, 0, 0, 6000), (0, 0, 8001, 6000)])
def test_garbled_boundary_is_refused(table, boundary):
    with pytest.raises(DeriveError, match="boundary"):
        derive(table, boundary)


@pytest.mark.parametrize("shapes", [None, [], {key: None for key in SOURCES}])
def test_garbled_shapes_are_refused(table, shapes):
    with pytest.raises(DeriveError):
        derive_layers(shapes, BOUNDARY, table)


@pytest.mark.parametrize("edit", ["no bridge", "npc missing", "off grid"])
def test_garbled_table_is_refused(table, edit):
    data = copy.deepcopy(table.data)
    if edit == "no bridge":
        del data["bridge"]
    elif edit == "npc missing":
        del data["grow"]["npc"]
    else:
        data["bridge"]["psdm"] = 382
    with pytest.raises(DeriveError, match="npc|psdm|nsdm"):
        derive(RuleTable(data), ndiff=[(3000, 2000, 3500, 2600)])


# drawn slices

def draw(name, table, path):
    spec = importlib.util.spec_from_file_location(f"slice_{name}", ROOT / "slices" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.draw(table, load_template(SOURCE)).write(path)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    return {name: kdb.Region(top.begin_shapes_rec(layout.layer(*table.layer(name)))).merged()
            for name in ("BOUND", "DIFF", "TAP", "POLY", "CONT", "NSDM", "PSDM", "NPC")}


def box_list(found):
    return [(box.left, box.bottom, box.right, box.top)
            for box in (polygon.bbox() for polygon in found.decompose_trapezoids_to_region().each())]


@pytest.mark.parametrize("table_name", ["min_sc", "min"])
@pytest.mark.parametrize("name", ["buf", "pfal_and2"])
def test_drawn_slice_derives_inside_its_hand_drawn_layers(tables, tmp_path, name, table_name):
    table = tables[table_name]
    drawn = draw(name, table, tmp_path / f"{name}.gds")
    shapes = {
        "ndiff": box_list(drawn["DIFF"] & drawn["NSDM"]),
        "pdiff": box_list(drawn["DIFF"] & drawn["PSDM"]),
        "ntap": box_list(drawn["TAP"] & drawn["NSDM"]),
        "ptap": box_list(drawn["TAP"] & drawn["PSDM"]),
        "poly_contacts": box_list(drawn["CONT"] & drawn["POLY"]),
    }
    assert all(shapes.values())
    bound = drawn["BOUND"].bbox()
    boundary = (bound.left, bound.bottom, bound.right, bound.top)
    result = derive_layers(shapes, boundary, table)

    for layer in KEYS:
        assert (region(result[layer]) - drawn[layer]).is_empty(), f"{layer} leaves the hand-drawn {layer}"
    assert (drawn["DIFF"] + drawn["TAP"] - region(result["NSDM"]) - region(result["PSDM"])).is_empty()
    assert (region(shapes["poly_contacts"]) - region(result["NPC"])).is_empty()
    assert result["STDCELL"] == ([boundary] if table_name == "min_sc" else [])
    assert_kit_clean(result, table, boundary)


@pytest.mark.xfail(strict=True, reason="listed miss: each slice carries its implants onto its own edge, so two "
                                       "slices whose diffusion lies at different heights there meet corner to "
                                       "corner closer than nsdm.1 (design review W5)")
def test_slices_abutted_keep_the_implant_spacing_at_the_edge(table):
    amount, spacing = grow(table, "NSDM"), bridge(table, "NSDM")
    width = 2000
    boundary = (0, 0, width, 6000)
    first = derive(table, boundary, ndiff=[(width - 500, 400, width - 200, 1200)])
    # the second slice's diffusion starts 50 nm above where the first one's implant ends
    bottom = 1200 + 2 * amount + 50
    second = derive(table, boundary, ndiff=[(200, bottom, 500, bottom + 600)])

    row = region(first["NSDM"]) + region(second["NSDM"]).moved(width, 0)
    assert row.space_check(spacing, False, kdb.Region.Euclidian).is_empty()


# drawn layers kept where they still hold

BANDS = {"NSDM": [(0, 0, 8000, 2000)], "PSDM": [(0, 4000, 8000, 6000)], "NPC": [(0, 2500, 8000, 3500)]}


def with_drawn(table, drawn, **layers):
    shapes = {key: [] for key in SOURCES}
    shapes.update(layers)
    return derive_layers(shapes, BOUNDARY, table, drawn)


def test_drawn_bands_that_still_hold_are_kept(table):
    found = with_drawn(table, BANDS, ndiff=[(1000, 500, 2000, 1500)], pdiff=[(1000, 4500, 2000, 5500)],
                       poly_contacts=[(3000, 2900, 3170, 3070)])
    assert {name: found[name] for name in BANDS} == BANDS


@pytest.mark.parametrize("moved, layer", [({"ndiff": [(1000, 1000, 2000, 1880)]}, "NSDM"),
                                          ({"pdiff": [(1000, 4120, 2000, 5500)]}, "PSDM"),
                                          ({"poly_contacts": [(3000, 3240, 3170, 3410)]}, "NPC")])
def test_drawn_layer_short_of_its_grow_is_derived_again(table, moved, layer):
    # each shape ends 5 nm inside the grow of its drawn band, so the band is derived again
    layers = {"ndiff": [(1000, 500, 2000, 1500)], "pdiff": [(1000, 4500, 2000, 5500)],
              "poly_contacts": [(3000, 2900, 3170, 3070)]}
    layers.update(moved)
    for key, boxes in moved.items():
        left, bottom, right, top = boxes[0]
        shift = grow(table, layer) - 5
        edge = {"NSDM": 2000 - shift, "PSDM": 4000 + shift, "NPC": 3500 - shift}[layer]
        boxes[0] = (left, bottom, right, edge) if layer != "PSDM" else (left, edge, right, top)
    found = with_drawn(table, BANDS, **layers)
    # the implants are kept or derived as a pair, NPC on its own
    derived = {"NPC"} if layer == "NPC" else {"NSDM", "PSDM"}
    assert {name for name in BANDS if found[name] != BANDS[name]} == derived


@pytest.mark.parametrize("drawn", [{"NSDM": [(0, 0, 10, 10)], "OTHER": []}, {"NPC": [(0, 0, 3, 10)]},
                                   {"NPC": "box"}])
def test_garbled_drawn_layers_are_refused(table, drawn):
    with pytest.raises(DeriveError):
        with_drawn(table, drawn, ndiff=[(1000, 500, 2000, 1500)])

import copy
import dataclasses

import pytest

from conftest import ROOT
from chmig.compact.compactor import Change, CompactError, Compactor, Shape
from chmig.compact.graph import GRID
from chmig.compact.retarget import frame_of
from chmig.compact.rulebook import Rule, RuleBook
from chmig.geometry.draw import load_template
from chmig.rules import relaxed
from chmig.rules.table import RuleTable

MARGINS = ROOT / "rules" / "margins.toml"
SOURCE = ROOT / "templates" / "source.toml"
TABLES = ("min_sc", "min", "relaxed")


@pytest.fixture(scope="session")
def tables(rules_dir, tmp_path_factory):
    relaxed_path = tmp_path_factory.mktemp("compactor") / "relaxed.json"
    argv = ["--min", str(rules_dir / "min.json"), "--margins", str(MARGINS), "-o", str(relaxed_path)]
    assert relaxed.cli(argv) == 0
    paths = {"min_sc": rules_dir / "min_sc.json", "min": rules_dir / "min.json", "relaxed": relaxed_path}
    return {name: RuleTable.load(path) for name, path in paths.items()}


@pytest.fixture(scope="session")
def frame():
    return frame_of(load_template(SOURCE))


def compact(shapes, table, frame, boundary, pitch=None):
    if pitch is not None:
        frame = dataclasses.replace(frame, pitch=pitch)
    return Compactor(shapes, table, frame, boundary).run()


def half(value):
    return -(-value // (2 * GRID)) * GRID


def height(shape):
    return shape.box[3] - shape.box[1]


def length(shape):
    return shape.box[2] - shape.box[0]


def area(shape):
    return length(shape) * height(shape)


def turned(shapes):
    swap = {"x": "y", "y": "x"}
    return [dataclasses.replace(shape, box=[shape.box[1], shape.box[0], shape.box[3], shape.box[2]],
                                role=swap.get(shape.role, shape.role)) for shape in shapes]


def raised(table, name, first, second, value):
    data = copy.deepcopy(table.data)
    for rule in data["rules"]:
        if rule["name"] == name and first in rule["types"] and second in rule.get("other", []):
            rule["value"] = value
    return RuleTable(data)


# spacing met exactly and one step past

@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("extra", [300, 0, -GRID])
def test_li_pair_keeps_its_gap_or_opens_to_li_spacing(tables, frame, name, extra):
    table = tables[name]
    spacing = table.rule("li.3", "li", "li")
    shapes = [Shape(0, "li", "A", [400, 1000, 700, 1400]),
              Shape(1, "li", "B", [700 + spacing + extra, 1000, 1000 + spacing + extra, 1400])]
    result = compact(shapes, table, frame, [0, 0, 4 * frame.width_grid, frame.pitch])
    left, right = result.shapes
    assert right.box[0] - left.box[2] == spacing + max(extra, 0)
    assert result.width % frame.width_grid == 0


def li_stack():
    return [Shape(0, "li", "A", [300, 0, 600, 200]),
            Shape(1, "li", "B", [300, 500, 600, 700]),
            Shape(2, "li", "C", [300, 1000, 600, 1200])]


@pytest.mark.parametrize("name", TABLES)
def test_li_stack_fits_exactly_its_pitch(tables, frame, name):
    table = tables[name]
    width = table.rule("li.1", "li", kind="width")
    spacing = table.rule("li.3", "li", "li")
    pitch = 3 * width + 2 * spacing
    result = compact(li_stack(), table, frame, [0, 0, 1840, 1200], pitch)
    bottom, middle, top = result.shapes
    assert result.height == pitch
    assert bottom.box[1] == 0 and top.box[3] == pitch
    assert middle.box[1] - bottom.box[3] == spacing
    assert top.box[1] - middle.box[3] == spacing


@pytest.mark.parametrize("name", TABLES)
def test_li_stack_one_step_short_names_li_spacing(tables, frame, name):
    table = tables[name]
    pitch = 3 * table.rule("li.1", "li", kind="width") + 2 * table.rule("li.3", "li", "li") - GRID
    with pytest.raises(CompactError) as caught:
        compact(li_stack(), table, frame, [0, 0, 1840, 1200], pitch)
    short = caught.value.infeasible
    assert short is not None
    assert short.shortfall == GRID
    assert short.shortfall_um == pytest.approx(0.005)
    assert short.rules.count("li.3") == 2
    assert "template pitch" in short.rules
    assert "li.3" in str(caught.value)


# slice edges

@pytest.mark.parametrize("name", TABLES)
def test_slice_edges_hold_their_shapes(tables, frame, name):
    table = tables[name]
    margin = half(table.rule("li.3", "li", "li"))
    shapes = [Shape(0, "li", "A", [0, 0, 300, 400]),
              Shape(1, "li", "B", [1500, 1600, 1800, 1960])]
    result = compact(shapes, table, frame, [0, 0, 1840, 2000], 2000)
    corner, near = result.shapes
    assert corner.box[:2] == [0, 0]
    assert result.width - near.box[2] == margin
    assert result.height - near.box[3] == margin
    assert result.width % frame.width_grid == 0


# two rules on one pair, the larger holds

PC_PAIRS = (("pc", "pdiff"), ("pdiff", "pc"), ("pc", "pfet"), ("pfet", "pc"))


@pytest.mark.parametrize("name", TABLES)
def test_pc_to_pdiff_spacing_is_the_larger_rule(tables, name):
    table = tables[name]
    licon14 = table.rule("licon.14", "pc", "pdiff")
    implant = table.rule("licon.9 + psdm.5a", "pc", "pdiff")
    assert licon14 != implant
    book = RuleBook(table)
    for first, second in PC_PAIRS:
        assert book.pair_spacing(first, second).value == max(licon14, implant)


@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("larger, smaller", [("licon.14", "licon.9 + psdm.5a"), ("licon.9 + psdm.5a", "licon.14")])
def test_pc_to_pdiff_either_rule_can_be_the_larger(tables, name, larger, smaller):
    table = tables[name]
    value = table.rule(smaller, "pc", "pdiff") + 2 * GRID
    book = RuleBook(raised(table, larger, "pc", "pdiff", value))
    for first, second in PC_PAIRS:
        assert book.pair_spacing(first, second) == Rule(larger, value)


def pc_beside_pdiff(pdiff_first):
    # drawn 100 nm apart, short of both rules, so that the pair opens to the larger one
    pdiff_x, pc_x = (400, 1000) if pdiff_first else (870, 600)
    return [Shape(0, "pdiff", "Y", [pdiff_x, 1000, pdiff_x + 500, 1600], island=0),
            Shape(1, "poly", "A", [pc_x - 80, 1150, pc_x + 250, 1450]),
            Shape(2, "pc", "A", [pc_x, 1200, pc_x + 170, 1370]),
            Shape(3, "li", "A", [pc_x - 80, 1200, pc_x + 250, 1370]),
            Shape(4, "nwell", None, [0, 800, 2760, 1800])]


@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("larger, smaller", [("licon.14", "licon.9 + psdm.5a"), ("licon.9 + psdm.5a", "licon.14")])
@pytest.mark.parametrize("pdiff_first", [True, False], ids=["pdiff left", "pdiff right"])
def test_pc_and_pdiff_open_to_the_larger_rule(tables, frame, name, larger, smaller, pdiff_first):
    table = tables[name]
    value = table.rule(smaller, "pc", "pdiff") + 2 * GRID
    target = raised(table, larger, "pc", "pdiff", value)
    result = compact(pc_beside_pdiff(pdiff_first), target, frame, [0, 0, 2760, frame.pitch])
    pdiff, _, pc, _ = result.shapes[:4]
    first, second = (pdiff, pc) if pdiff_first else (pc, pdiff)
    assert second.box[0] - first.box[2] == value


@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("pdiff_first", [True, False], ids=["pdiff left", "pdiff right"])
def test_pc_and_pdiff_open_to_the_table_spacing(tables, frame, name, pdiff_first):
    table = tables[name]
    expected = max(table.rule("licon.14", "pc", "pdiff"), table.rule("licon.9 + psdm.5a", "pc", "pdiff"))
    result = compact(pc_beside_pdiff(pdiff_first), table, frame, [0, 0, 2760, frame.pitch])
    pdiff, _, pc, _ = result.shapes[:4]
    first, second = (pdiff, pc) if pdiff_first else (pc, pdiff)
    assert second.box[0] - first.box[2] == expected


# n and p diffusion held apart through the n-well

def facing_diffusions(top):
    return [Shape(0, "ndiff", "VSS", [600, 0, 1200, 300], island=0),
            Shape(1, "nfet", "A", [600, 300, 1200, 450], device="MN1", role="y", island=0),
            Shape(2, "ndiff", "Y", [600, 450, 1200, 750], island=0),
            Shape(3, "poly", "A", [470, 300, 1330, 450]),
            Shape(4, "pdiff", "Y", [600, top - 800, 1200, top - 500], island=4),
            Shape(5, "pfet", "A", [600, top - 500, 1200, top - 350], device="MP1", role="y", island=4),
            Shape(6, "pdiff", "VDD", [600, top - 350, 1200, top - 200], island=4),
            Shape(7, "poly", "A", [470, top - 500, 1330, top - 350]),
            Shape(8, "nwell", "VDD", [0, top - 1000, 1840, top])]


def well_pitch(table):
    """Least pitch of facing_diffusions: each device stack, the well spacing and both enclosures."""
    length = table.data["device"]["poly.1a"]
    n_stack = 2 * table.rule("poly.7", "ndiff", "nfet") + length
    p_stack = 2 * table.rule("poly.7", "pdiff", "pfet") + length
    spacing = table.rule("diff/tap.9", "ndiff", "nwell")
    enclosure = table.rule("diff/tap.8", "pdiff", "nwell", "surround")

    # neither the well width nor its edge margin may set the pitch here
    assert 2 * enclosure + p_stack >= table.rule("nwell.1", "nwell", kind="width")
    assert n_stack + spacing >= half(table.rule("nwell.2a", "nwell", "nwell"))
    return n_stack + spacing + enclosure + p_stack + enclosure


@pytest.mark.parametrize("name", ["min_sc", "relaxed"])
def test_facing_diffusions_fit_at_well_spacing(tables, frame, name):
    table = tables[name]
    spacing = table.rule("diff/tap.9", "ndiff", "nwell")
    enclosure = table.rule("diff/tap.8", "pdiff", "nwell", "surround")
    result = compact(facing_diffusions(2400), table, frame, [0, 0, 1840, 2400], well_pitch(table))
    drain, source, well = result.shapes[2], result.shapes[4], result.shapes[8]
    assert result.shapes[0].box[1] == 0
    assert well.box[3] == result.height == well_pitch(table)
    assert source.box[1] - drain.box[3] == spacing + enclosure
    assert well.box[1] - drain.box[3] == spacing


@pytest.mark.parametrize("name", ["min_sc", "relaxed"])
def test_facing_diffusions_one_step_short_name_well_rules(tables, frame, name):
    table = tables[name]
    with pytest.raises(CompactError) as caught:
        compact(facing_diffusions(2400), table, frame, [0, 0, 1840, 2400], well_pitch(table) - GRID)
    short = caught.value.infeasible
    assert short is not None
    assert short.shortfall == GRID
    assert short.shortfall_um == pytest.approx(0.005)
    assert "diff/tap.9" in short.rules
    assert "diff/tap.8" in short.rules


@pytest.mark.parametrize("name", TABLES)
def test_well_around_a_lone_pfet_keeps_well_width(tables, frame, name):
    table = tables[name]
    width = table.data["device"]["diff/tap.2"]["pfet"]
    enclosure = table.rule("diff/tap.8", "pdiff", "nwell", "surround")
    well_width = table.rule("nwell.1", "nwell", kind="width")
    assert width + 2 * enclosure < well_width

    left = 1000
    shapes = [Shape(0, "pdiff", "Y", [left, 1500, left + width, 1800], island=0),
              Shape(1, "pfet", "A", [left, 1800, left + width, 1950], device="MP1", role="y", island=0),
              Shape(2, "pdiff", "VDD", [left, 1950, left + width, 2250], island=0),
              Shape(3, "poly", "A", [left - 150, 1800, left + width + 150, 1950]),
              Shape(4, "nwell", "VDD", [left - enclosure, 1500 - enclosure, left + width + enclosure,
                                        2250 + enclosure])]
    result = compact(shapes, table, frame, [0, 0, 2760, frame.pitch])
    well = result.shapes[4]
    assert length(well) == well_width
    assert height(well) >= well_width


# met1 area of a single-mcon pad

def railed_pad(table, frame, cuts):
    """A met1 pad at its enclosures between the two rails, and the pitch that leaves it no slack."""
    cut = table.contact("mcon").grid_size
    cut_spacing = table.contact("mcon").grid_spacing
    side = table.rule("met1.4", "mcon", "m1")
    end = table.rule("met1.5", "mcon", "m1")
    spacing = table.rule("met1.2", "m1", "m1")
    pitch = 2 * frame.rail_width + 2 * spacing + cut + 2 * end
    bottom = frame.rail_width + spacing + end
    left = 900
    right = left + cuts * cut + (cuts - 1) * cut_spacing
    shapes = [Shape(0, "m1", "VSS", [0, 0, 1840, frame.rail_width], role="rail"),
              Shape(1, "m1", "VDD", [0, pitch - frame.rail_width, 1840, pitch], role="rail"),
              Shape(2, "m1", "A", [left - side, bottom - end, right + side, bottom + cut + end]),
              Shape(3, "li", "A", [left, bottom, right, bottom + cut])]
    for number in range(cuts):
        x = left + number * (cut + cut_spacing)
        shapes.append(Shape(4 + number, "mcon", "A", [x, bottom, x + cut, bottom + cut]))
    return shapes, pitch


@pytest.mark.parametrize("name", TABLES)
def test_single_mcon_pad_grows_to_met1_area(tables, frame, name):
    table = tables[name]
    least = table.rule("met1.6", "m1", kind="area")
    shapes, pitch = railed_pad(table, frame, 1)
    drawn_height = height(shapes[2])
    assert area(shapes[2]) < least

    result = compact(shapes, table, frame, [0, 0, 1840, pitch], pitch)
    pad, li = result.shapes[2], result.shapes[3]
    assert height(pad) == drawn_height
    assert area(pad) >= least
    assert area(pad) - least < GRID * drawn_height
    assert area(li) >= table.rule("li.6", "li", kind="area")


@pytest.mark.parametrize("name", TABLES)
def test_pad_above_met1_area_keeps_its_area(tables, frame, name):
    table = tables[name]
    shapes, pitch = railed_pad(table, frame, 2)
    drawn = area(shapes[2])
    assert drawn >= table.rule("met1.6", "m1", kind="area")

    result = compact(shapes, table, frame, [0, 0, 1840, pitch], pitch)
    assert area(result.shapes[2]) == drawn


# device sizing

def contacted_nfet(table_sc, width):
    """An nfet with current along x and a source contact at the min_sc contact-to-gate spacing."""
    spacing = table_sc.data["device"]["licon.11"]
    gate = 1000
    return [Shape(0, "ndiff", "VSS", [500, 1500, gate, 1500 + width], island=0),
            Shape(1, "nfet", "A", [gate, 1500, gate + 150, 1500 + width], device="MN1", role="x", island=0),
            Shape(2, "ndiff", "Y", [gate + 150, 1500, gate + 600, 1500 + width], island=0),
            Shape(3, "poly", "A", [gate, 1300, gate + 150, 1700 + width]),
            Shape(4, "ndc", "VSS", [gate - spacing - 170, 1595, gate - spacing, 1765]),
            Shape(5, "li", "VSS", [gate - spacing - 170, 1515, gate - spacing, 1845])]


@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("width", [360, 430])
def test_nfet_width_and_contact_spacing_follow_the_table(tables, frame, name, width):
    table = tables[name]
    device = table.data["device"]
    before = tables["min_sc"].data["device"]["licon.11"]
    after = device["licon.11"]
    new_width = max(width, device["diff/tap.2"]["nfet"])
    expected = []
    if new_width != width:
        expected.append(Change("MN1", "diff/tap.2", width, new_width))
    if after != before:
        expected.append(Change("MN1", "licon.11", before, after))

    result = compact(contacted_nfet(tables["min_sc"], width), table, frame, [0, 0, 2760, frame.pitch])
    gate, cut = result.shapes[1], result.shapes[4]
    assert height(gate) == new_width
    assert length(gate) == device["poly.1a"]
    assert gate.box[0] - cut.box[2] == after
    assert result.changes == expected


def test_nfet_sizes_by_table(tables, frame):
    widths = {}
    for name in TABLES:
        result = compact(contacted_nfet(tables["min_sc"], 360), tables[name], frame, [0, 0, 2760, frame.pitch])
        widths[name] = height(result.shapes[1])
    assert widths["min_sc"] == 360
    assert widths["min"] == tables["min"].data["device"]["diff/tap.2"]["nfet"]
    assert widths["relaxed"] == tables["relaxed"].data["device"]["diff/tap.2"]["nfet"]


# enclosure axis

def contact_in_diffusion(table):
    """An ndc whose diffusion leaves more room along x than along y, short of both enclosures."""
    wide = table.rule("licon.5c", "ndc", "ndiff") - GRID
    narrow = table.rule("licon.5a", "ndc", "ndiff") - 2 * GRID
    li_end = table.rule("li.5", "ndc", "li")
    x, y = 1000, 1500
    return [Shape(0, "ndiff", "Y", [x - wide, y - narrow, x + 170 + wide, y + 170 + narrow], island=0),
            Shape(1, "ndc", "Y", [x, y, x + 170, y + 170]),
            Shape(2, "li", "Y", [x, y - li_end, x + 170, y + 170 + li_end])]


@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("turn", [False, True], ids=["long x", "long y"])
def test_contact_takes_greater_enclosure_on_its_long_axis(tables, frame, name, turn):
    table = tables[name]
    end = table.rule("licon.5c", "ndc", "ndiff")
    side = table.rule("licon.5a", "ndc", "ndiff")
    assert end > side
    shapes = contact_in_diffusion(table)
    if turn:
        shapes = turned(shapes)
    result = compact(shapes, table, frame, [0, 0, 2760, frame.pitch])
    diffusion, cut = result.shapes[0], result.shapes[1]
    assert diffusion.box[2] - cut.box[2] == (side if turn else end)
    assert cut.box[0] - diffusion.box[0] == (side if turn else end)
    assert cut.box[1] - diffusion.box[1] == (end if turn else side)
    assert diffusion.box[3] - cut.box[3] == (end if turn else side)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_contact_held_by_the_rectangle_with_more_room(tables, frame, order):
    table = tables["min"]
    side = table.rule("licon.5a", "ndc", "ndiff")
    end = table.rule("licon.5c", "ndc", "ndiff")
    x, y = 1000, 1500
    tall = [x - side, y - 4 * end, x + 170 + side, y + 170 + 4 * end]
    wide = [x - end, y - side - GRID, x + 170 + end, y + 170 + side + GRID]
    boxes = [tall, wide]
    shapes = [Shape(number, "ndiff", "Y", list(boxes[index]), island=0) for number, index in enumerate(order)]
    shapes += [Shape(2, "ndc", "Y", [x, y, x + 170, y + 170]),
               Shape(3, "li", "Y", [x, y - 80, x + 170, y + 250])]
    compactor = Compactor(shapes, table, frame, [0, 0, 2760, frame.pitch])
    held = [(outer.box, axis) for inner, outer, axis, _, _ in compactor.enclosures
            if inner.kind == "ndc" and outer.kind == "ndiff"]
    assert held == [(wide, "x")]


# wrong inputs

def unenclosed_cut():
    return [Shape(0, "mcon", "A", [500, 1000, 670, 1170])]


def cut_in_another_net():
    return [Shape(0, "mcon", "A", [500, 1000, 670, 1170]),
            Shape(1, "li", "B", [500, 1000, 670, 1170]),
            Shape(2, "m1", "B", [450, 900, 720, 1300])]


def contact_without_diffusion():
    return [Shape(0, "ndc", "A", [500, 1000, 670, 1170]),
            Shape(1, "li", "A", [500, 920, 670, 1250])]


def unknown_kind():
    return [Shape(0, "li", "A", [500, 1000, 670, 1400]), Shape(1, "nokind", "A", [1000, 1000, 1170, 1400])]


def touching(kind, first_box, second_box):
    def shapes():
        return [Shape(0, kind, "A", list(first_box), island=0), Shape(1, kind, "B", list(second_box), island=1)]
    return shapes


def touching_diffusions():
    return [Shape(0, "ndiff", "A", [500, 1000, 800, 1400], island=0),
            Shape(1, "pdiff", "B", [800, 1000, 1100, 1400], island=1),
            Shape(2, "nwell", None, [600, 800, 1300, 1600])]


def box_without_area():
    return [Shape(0, "li", "A", [500, 1000, 500, 1400])]


def off_grid_box():
    return [Shape(0, "li", "A", [502, 1000, 700, 1400])]


def off_grid_overlap():
    return [Shape(0, "li", "A", [500, 1000, 700, 1400]), Shape(1, "li", "A", [663, 1000, 900, 1400])]


def gate_without_current():
    return [Shape(0, "ndiff", "VSS", [500, 1500, 800, 1920], island=0),
            Shape(1, "nfet", "A", [800, 1500, 950, 1920], device="MN1", island=0),
            Shape(2, "ndiff", "Y", [950, 1500, 1250, 1920], island=0),
            Shape(3, "poly", "A", [800, 1300, 950, 2120])]


@pytest.mark.parametrize("shapes, message", [
    (unenclosed_cut, "not inside any li"),
    (cut_in_another_net, "not inside any li"),
    (contact_without_diffusion, "not inside any ndiff"),
    (touching("li", [500, 1000, 700, 1400], [700, 1000, 900, 1400]), "touches"),
    (touching("m1", [500, 1000, 700, 1400], [600, 1300, 900, 1700]), "touches"),
    (touching("poly", [500, 1000, 700, 1400], [500, 1400, 700, 1800]), "touches"),
    (touching_diffusions, "touches"),
    pytest.param(unknown_kind, "nokind"),
    pytest.param(box_without_area, "area"),
    pytest.param(off_grid_box, "grid"),
    pytest.param(off_grid_overlap, "grid"),
    pytest.param(gate_without_current, "current"),
], ids=["cut alone", "cut in another net", "contact without diffusion", "li sharing an edge",
        "m1 overlapping", "poly sharing an edge", "ndiff against pdiff", "unknown kind", "box without area",
        "off-grid box", "off-grid overlap", "gate without current"])
def test_wrong_input_is_refused(tables, frame, shapes, message):
    with pytest.raises(CompactError) as caught:
        compact(shapes(), tables["min"], frame, [0, 0, 1840, frame.pitch])
    assert message in str(caught.value)

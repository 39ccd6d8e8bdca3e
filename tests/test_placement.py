import random
import shutil

import klayout.db as kdb
import pytest

from conftest import ROOT, script
from chmig.checks.pins import check_pins
from chmig.compact import retarget
from chmig.compact.compactor import Compactor, Shape
from chmig.compact.graph import ORIGIN, ConstraintError, ConstraintGraph, InfeasibleError
from chmig.geometry.draw import load_template
from chmig.rules.table import RuleTable

SOURCE = ROOT / "templates" / "source.toml"
RELAXED = ROOT / "templates" / "relaxed.toml"
NEAR_BAND = ROOT / "tests" / "cases" / "retarget" / "near_band.py"
STRAP = ROOT / "tests" / "cases" / "retarget" / "strap.py"
SLICES = ("buf", "pfal_and2")


@pytest.fixture(scope="session")
def relaxed_slices(rules, sources, tmp_path_factory):
    out = tmp_path_factory.mktemp("placement_relaxed")
    retarget.retarget(list(sources.values()), SOURCE, RELAXED, rules, rules / "layermap.json", out)
    return {name: out / f"{name}__relaxed.gds" for name in SLICES}


def move(source, target, rules, out):
    retarget.retarget([source], target[0], target[1], rules, rules / "layermap.json", out)
    return out / f"{source.stem.rsplit('__', 1)[0]}__{load_template(target[1])['name']}.gds"


def contents(path):
    """Merged shapes of every layer and the texts, of a GDS's top cell."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes, texts = {}, set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = kdb.Region(top.shapes(index))
        if not region.is_empty():
            shapes[(info.layer, info.datatype)] = region.merged()
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            text = shape.text
            texts.add((info.layer, info.datatype, text.string, text.x, text.y))
    return shapes, texts


def difference(first, second):
    """XOR area in nm2 on each layer that differs, and the texts that only one side holds."""
    (first_shapes, first_texts), (second_shapes, second_texts) = contents(first), contents(second)
    xor = {}
    for key in set(first_shapes) | set(second_shapes):
        area = (first_shapes.get(key, kdb.Region()) ^ second_shapes.get(key, kdb.Region())).area()
        if area:
            xor[key] = area
    return xor, first_texts ^ second_texts


# least displacement on a constraint graph

def test_nearest_keeps_positions_that_meet_every_constraint():
    graph = ConstraintGraph()
    graph.add_constraint("a", "b", 50, "spacing")
    graph.add_upper(ORIGIN, "b", 400, "edge")
    assert graph.nearest({"a": 100, "b": 300}) == {"a": 100, "b": 300}


def test_nearest_moves_by_the_least_total():
    # b must sit 200 past a, drawn 100 apart: one of the two moves 100 nm, and b is held at 300
    graph = ConstraintGraph()
    graph.add_constraint("a", "b", 200, "spacing")
    graph.fix("b", 300, "edge")
    assert graph.nearest({"a": 200, "b": 300}) == {"a": 100, "b": 300}


def test_nearest_takes_the_least_of_equal_optima():
    # a and b share 40 nm of movement at equal cost for every split; the least one is taken
    graph = ConstraintGraph()
    graph.add_constraint("a", "b", 50, "spacing")
    graph.add_upper(ORIGIN, "b", 100, "edge")
    assert graph.nearest({"a": 80, "b": 90}) == {"a": 40, "b": 90}
    assert graph.nearest({"b": 90, "a": 80}) == {"a": 40, "b": 90}


def test_nearest_with_unequal_weights_in_both_orders():
    # two shapes drawn 100 nm too close: the lighter one moves, whichever side it is on
    for heavy, light in (("a", "b"), ("b", "a")):
        graph = ConstraintGraph()
        graph.add_constraint("a", "b", 200, "spacing")
        graph.add_upper(ORIGIN, "b", 1000, "edge")
        placed = graph.nearest({"a": 400, "b": 500}, {heavy: 3, light: 1})
        assert placed[heavy] == (400 if heavy == "a" else 500)
        assert placed["b"] - placed["a"] == 200


def test_nearest_stops_on_a_positive_cycle():
    graph = ConstraintGraph()
    graph.add_constraint("a", "b", 200, "spacing")
    graph.fix("a", 0, "edge")
    graph.add_upper(ORIGIN, "b", 195, "pitch")
    with pytest.raises(InfeasibleError) as caught:
        graph.nearest({"a": 0, "b": 100})
    assert caught.value.shortfall == 5


@pytest.mark.parametrize("targets, weights", [({"c": 10}, None), ({"a": 12}, None), ({"a": 10}, {"a": -1}),
                                              ({"a": 10}, {"a": 1.5})])
def test_nearest_refuses_a_garbled_target_or_weight(targets, weights):
    graph = ConstraintGraph()
    graph.add_constraint("a", "b", 50, "spacing")
    with pytest.raises(ConstraintError):
        graph.nearest(targets, weights)


# compactor

def test_a_wire_longer_than_its_rules_keeps_its_length(rules):
    table = RuleTable.load(rules / "relaxed.json")
    frame = retarget.frame_of(load_template(RELAXED))
    shapes = [Shape(0, "li", "A", [300, 2000, 2400, 2200]), Shape(1, "li", "B", [300, 2700, 700, 2900])]
    result = Compactor(shapes, table, frame, [0, 0, 2760, frame.pitch]).run()
    assert result.shapes[0].box == [300, 2000, 2400, 2200]
    assert result.shapes[1].box == [300, 2700, 700, 2900]
    assert result.passes == 1


# retarget

@pytest.mark.parametrize("name", SLICES)
def test_a_source_slice_retargeted_to_its_own_template_is_unchanged(rules, sources, name, tmp_path):
    written = move(sources[name], (SOURCE, SOURCE), rules, tmp_path)
    assert difference(sources[name], written) == ({}, set())
    assert "No drawn rectangle moved." in (tmp_path / f"{name}__source.md").read_text()


@pytest.mark.parametrize("name", SLICES)
def test_a_relaxed_slice_retargeted_twice_equals_once(rules, relaxed_slices, name, tmp_path):
    written = move(relaxed_slices[name], (RELAXED, RELAXED), rules, tmp_path)
    assert difference(relaxed_slices[name], written) == ({}, set())


def test_a_shuffled_shape_order_gives_the_same_slice(rules, sources, tmp_path):
    source = sources["pfal_and2"]
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    shuffled = kdb.Layout()
    shuffled.dbu = layout.dbu
    cell = shuffled.create_cell(top.name)
    entries = []
    for index in layout.layer_indexes():
        target = shuffled.layer(layout.get_info(index))
        entries += [(target, shape) for shape in top.shapes(index).each()]
    random.Random(20261220).shuffle(entries)
    for target, shape in entries:
        cell.shapes(target).insert(shape)
    folder = tmp_path / "shuffled"
    folder.mkdir()
    shuffled_source = folder / source.name
    shuffled.write(str(shuffled_source))
    shutil.copy(source.with_suffix(".json"), shuffled_source.with_suffix(".json"))

    plain = move(source, (SOURCE, RELAXED), rules, tmp_path / "plain")
    again = move(shuffled_source, (SOURCE, RELAXED), rules, tmp_path / "again")
    assert difference(plain, again) == ({}, set())


def test_the_report_gives_displacement_per_layer(sources, rules):
    # hand count: the li moves right by 10 nm (two edges, 20 nm in all), the met1 grows 30 nm at
    # its top, the second li stays
    # the gate grows 60 nm at its bottom and is counted apart from the diffusion beside it
    before = {0: (0, 0, 100, 100), 1: (0, 0, 50, 50), 2: (500, 0, 600, 100), 4: (0, 685, 150, 1045),
              5: (150, 685, 300, 1045)}
    shapes = [Shape(0, "li", "A", [10, 0, 110, 100]), Shape(1, "m1", "A", [0, 0, 50, 80]),
              Shape(2, "li", "B", [500, 0, 600, 100]), Shape(3, "m1", "A", [0, 0, 10, 10], role="access"),
              Shape(4, "ndiff", "Y", [0, 625, 150, 1045], island=0),
              Shape(5, "nfet", "A", [150, 625, 300, 1045], device="MN1", role="x", island=0)]
    moved = retarget.displacement(before, shapes)
    assert moved == {"LI": (10, 20, 1), "MET1": (30, 30, 1), "DIFF": (60, 60, 1), "gates": (60, 60, 1)}

    model = retarget.load_slice(sources["buf"], sources["buf"].with_suffix(".json"), rules / "layermap.json")
    result = Compactor(retarget.classify(model), RuleTable.load(rules / "min_sc.json"),
                       retarget.frame_of(load_template(SOURCE)), model.boundary).run()
    text = retarget.report_text("buf__source", "buf__source", model, result, moved)
    assert "| LI | 1 | 0.010 | 0.020 |" in text
    assert "| MET1 | 1 | 0.030 | 0.030 |" in text


def test_a_pin_wire_ending_next_to_the_power_clock_track_stays_off_it(rules, tmp_path):
    table = RuleTable.load(rules / "min_sc.json")
    gds = tmp_path / "case" / "buf__source.gds"
    script(NEAR_BAND).draw(table, load_template(SOURCE)).write(gds)

    # there to the relaxed template and back
    for step, (first, second) in enumerate(((SOURCE, RELAXED), (RELAXED, SOURCE))):
        gds = move(gds, (first, second), rules, tmp_path / f"step{step}")
        target = load_template(second)
        verdicts = check_pins(gds, gds.with_suffix(".json"), second, rules / f"{target['rule_set']}.json")
        assert all(verdict.landing is not None for verdict in verdicts), [verdict.reason for verdict in verdicts]

        # the wire of net A on track 1 still starts right of the track
        track = target["power_clock"]
        band_right = round((track["offset_um"] + track["width_um"] / 2) * 1000)
        layout = kdb.Layout()
        layout.read(str(gds))
        top = layout.top_cell()
        li = kdb.Region(top.shapes(layout.layer(67, 20))).merged()
        label = next(shape.text for shape in top.shapes(layout.layer(67, 5)).each(kdb.Shapes.STexts)
                     if shape.text.string == "A")
        net = [polygon for polygon in li.each() if polygon.bbox().contains(kdb.Point(label.x, label.y))]
        assert len(net) == 1
        assert net[0].bbox().left >= band_right, f"{second.stem}: {net[0].bbox()}"


def test_a_pin_left_under_the_power_clock_track_stops_the_retarget(rules, tmp_path, capsys):
    table = RuleTable.load(rules / "min_sc.json")
    template = load_template(SOURCE)
    gds = tmp_path / "case" / "buf__source.gds"
    script(NEAR_BAND).draw(table, template, wire_from=-200).write(gds)
    out = tmp_path / "out"
    status = retarget.cli([str(gds), "--from", str(SOURCE), "--to", str(SOURCE), "--rules", str(rules),
                           "-o", str(out)])
    error = capsys.readouterr().err
    assert status == 1
    assert "no via1 landing on the met2 grid for A " in error
    assert "A: li1 lies under the PC track" in error
    assert not out.exists() or list(out.iterdir()) == []


def test_a_slice_without_signal_ports_is_retargeted(rules, tmp_path):
    gds = tmp_path / "strap__source.gds"
    script(STRAP).draw(RuleTable.load(rules / "min_sc.json"), load_template(SOURCE)).write(gds)
    assert move(gds, (SOURCE, RELAXED), rules, tmp_path / "relaxed").is_file()
    same = move(gds, (SOURCE, SOURCE), rules, tmp_path / "same")
    assert difference(gds, same) == ({}, set())


def test_a_landing_along_the_track_holds_the_drawing(rules):
    # met1 of B and C 155 nm above and below pin A leave room for a pad laid along the
    # track only (0.32 um wide, 0.26 um tall), and nothing may move
    table = RuleTable.load(rules / "min_sc.json")
    frame = retarget.frame_of(load_template(SOURCE))
    boxes = [("m2", "PC", [1010, 0, 1310, 4600], "power clock"), ("m1", "A", [1500, 2000, 2100, 2230], "pin"),
             ("m1", "B", [1300, 2390, 2200, 2620], None), ("m1", "C", [1300, 1610, 2200, 1840], None)]
    shapes = [Shape(number, kind, net, list(box), role=role) for number, (kind, net, box, role) in enumerate(boxes)]
    result = Compactor(shapes, table, frame, [0, 0, 2300, 4600]).run()
    assert [shape.box for shape in result.shapes[:4]] == [box for _, _, box, _ in boxes]
    pad = next(shape for shape in result.shapes if shape.role == "access")
    assert pad.box[2] - pad.box[0] > pad.box[3] - pad.box[1]
    assert (pad.box[0] + pad.box[2]) // 2 == 1610


def test_pads_that_block_each_other_find_their_tracks_together(rules, sources, tmp_path):
    # with the power-clock track at 1.40 um, the first free track of each pad, taken in
    # shape order, leaves pin Y no track; the search tries the earlier pads elsewhere
    text = RELAXED.read_text().replace("offset_um = 1.16", "offset_um = 1.40")
    template = tmp_path / "relaxed.toml"
    template.write_text(text)
    written = move(sources["pfal_and2"], (SOURCE, template), rules, tmp_path / "out")
    verdicts = check_pins(written, written.with_suffix(".json"), template, rules / "relaxed.json")
    assert all(verdict.landing is not None for verdict in verdicts)


def test_a_kept_npc_stripe_is_derived_again_when_gates_come_nearer(rules, sources, tmp_path):
    # at 4.14 um under min the rows close in on the source's NPC stripe, which then covers
    # gates and diffusion contacts; NPC is grown again from the poly contacts instead
    text = RELAXED.read_text().replace("pitch_um = 4.60", "pitch_um = 4.14").replace(
        'rule_set = "relaxed"', 'rule_set = "min"').replace('name = "relaxed"', 'name = "tight"')
    template = tmp_path / "tight.toml"
    template.write_text(text)
    for name in SLICES:
        written = move(sources[name], (SOURCE, template), rules, tmp_path / "out")
        shapes, _ = contents(written)
        npc = shapes[(95, 20)]
        gates = shapes[(66, 20)] & shapes[(65, 20)]
        contacts = shapes[(66, 44)] & shapes[(65, 20)]
        assert (npc & gates).is_empty(), name
        assert (npc & contacts).is_empty(), name
        source_npc, _ = contents(sources[name])
        assert not (npc ^ source_npc[(95, 20)]).is_empty(), name


def test_clearance_is_the_least_box_distance():
    # hand count: 300 nm apart across x and 400 nm along y is 500 nm; touching is 0
    npc = [(0, 0, 100, 100)]
    far, near = (400, 500, 600, 700), (100, 50, 200, 80)
    for boxes in ([far, near], [near, far]):
        assert retarget.clearance(npc, boxes) == 0
    assert retarget.clearance(npc, [far]) == 500
    assert retarget.clearance(npc, [(0, 150, 100, 200), (250, 0, 300, 100)]) == 50
    assert retarget.clearance([], [far]) is None

import copy
import functools
import importlib.util
import json
import re
import time

import klayout.db as kdb
import pytest

from conftest import ROOT
from chmig.geometry import generator
from chmig.geometry.draw import GRID, DrawError, Drawing, Row, Rules, Slice, load_template
from chmig.rules.table import RuleError, RuleTable

CASES = ROOT / "tests" / "cases" / "draw"
SOURCE = ROOT / "templates" / "source.toml"
SLICES = ("buf", "pfal_and2")
TRACKS = {"buf": 3, "pfal_and2": 5}

# area rule and width rule of each layer that Drawing.write checks
AREA = {"MET1": (("met1.6", "m1"), ("met1.1", "m1")), "LI": (("li.6", "li"), ("li.1", "li"))}

# spacing that two abutted slices must keep across their common edge
EDGE_SPACING = {
    "DIFF": ("diff/tap.3", "ndiff", "pdiff"),
    "POLY": ("poly.2", "poly", "poly"),
    "LI": ("li.3", "li", "li"),
    "MET1": ("met1.2", "m1", "m1"),
    "CONT": ("licon.2", "ndc", "ndc"),
}
RAIL_LAYERS = ("LI", "MET1")
LABEL_LAYERS = {"LITXT": "LI", "MET1TXT": "MET1", "MET2TXT": "MET2"}
RULE_NAME = re.compile(r"\b[a-z]+\d?(?:/[a-z]+)?\.\d+[a-z]?\b")


@pytest.fixture(scope="session")
def tables(rules_dir):
    return {name: RuleTable.load(rules_dir / f"{name}.json") for name in ("min_sc", "min")}


@pytest.fixture(scope="session")
def template():
    return load_template(SOURCE)


@functools.cache
def slice_script(name):
    spec = importlib.util.spec_from_file_location(f"slice_{name}", ROOT / "slices" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_slice(name, template_path, rules_path, output):
    argv = ["--template", str(template_path), "--rules", str(rules_path), "-o", str(output)]
    return generator.run(slice_script(name).draw, argv)


def with_pitch(template, pitch_nm):
    changed = copy.deepcopy(template)
    changed["pitch_um"] = pitch_nm / 1000
    return changed


def table_with(table, values):
    data = copy.deepcopy(table.data)
    for rule in data["rules"]:
        if rule["name"] in values:
            rule["value"] = values[rule["name"]]
    return RuleTable(data)


class Written:
    def __init__(self, path, table):
        self.path = path
        self.table = table
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        tops = self.layout.top_cells()
        assert len(tops) == 1, f"{path}: {len(tops)} top cells"
        self.top = tops[0]
        self.ports = json.loads(path.with_suffix(".json").read_text())
        self.boundary = self.region("BOUND").bbox()
        self.width, self.height = self.boundary.width(), self.boundary.height()

    def index(self, name):
        return self.layout.layer(*self.table.layer(name))

    def region(self, name):
        return kdb.Region(self.top.begin_shapes_rec(self.index(name)))

    def shapes(self, name):
        return [shape for shape in self.top.shapes(self.index(name)).each() if not shape.is_text()]

    def texts(self, name):
        return [shape for shape in self.top.shapes(self.index(name)).each() if shape.is_text()]

    def rails(self, name):
        rails = kdb.Region()
        for shape in self.shapes(name):
            box = shape.bbox()
            spans = box.left == 0 and box.right == self.width
            if spans and (box.bottom == 0 or box.top == self.height):
                rails.insert(box)
        return rails


def write_slice(name, table, template, path):
    slice_script(name).draw(table, template).write(path)
    return Written(path, table)


@pytest.fixture(scope="session", params=SLICES)
def written(request, tables, template, tmp_path_factory):
    path = tmp_path_factory.mktemp(request.param) / f"{request.param}__source.gds"
    return write_slice(request.param, tables["min_sc"], template, path)


# area rules

def area_limit(table, layer):
    return table.rule(*AREA[layer][0])


def least_side(table, layer):
    width = table.rule(*AREA[layer][1])
    return -(-width // GRID) * GRID


def exact_pad(limit, least):
    side = least
    while side * side <= limit:
        if limit % side == 0 and (limit // side) % GRID == 0:
            return side, limit // side
        side += GRID
    raise AssertionError(f"no grid box of exactly {limit} nm2")


def refused_pad(limit, least, case):
    if case == "short":
        side, length = exact_pad(limit, least)
        return side, length - GRID
    best = (0, 0)
    side = least
    while side * side < limit:
        length = (limit - 1) // side // GRID * GRID
        if side * length > best[0] * best[1]:
            best = (side, length)
        side += GRID
    return best


def pad_drawing(table, template, pads):
    drawing = Drawing(table, template, "pads")
    for layer, x, (side, length) in pads:
        drawing.box(layer, x, 0, x + length, side)
    return drawing


def named_areas(message):
    areas = [float(value) * 1e6 for value in re.findall(r"(\d+(?:\.\d+)?)\s*um2", message)]
    return areas + [float(value) for value in re.findall(r"(\d+(?:\.\d+)?)\s*nm2", message)]


@pytest.mark.parametrize("layer", AREA)
def test_pad_at_area_limit_is_written(tables, template, tmp_path, layer):
    table = tables["min_sc"]
    limit = area_limit(table, layer)
    pad = exact_pad(limit, least_side(table, layer))
    assert pad[0] * pad[1] == limit

    path = tmp_path / "pads.gds"
    pad_drawing(table, template, [(layer, 0, pad)]).write(path)
    assert path.is_file() and path.with_suffix(".json").is_file()


@pytest.mark.parametrize("case", ["short", "closest"])
@pytest.mark.parametrize("layer", AREA)
def test_pad_below_area_limit_is_refused(tables, template, tmp_path, layer, case):
    table = tables["min_sc"]
    limit = area_limit(table, layer)
    pad = refused_pad(limit, least_side(table, layer), case)
    area = pad[0] * pad[1]
    assert limit - area <= pad[0] * GRID

    with pytest.raises(DrawError) as error:
        pad_drawing(table, template, [(layer, 0, pad)]).write(tmp_path / "pads.gds")
    message = str(error.value)
    assert layer in message and "area" in message
    assert any(abs(named - area) <= 50 for named in named_areas(message)), message
    assert not (tmp_path / "pads.gds").exists()


@pytest.mark.parametrize("layer", [
    "MET1",
    "LI",
])
def test_area_message_tells_island_from_limit(tables, template, tmp_path, layer):
    table = tables["min_sc"]
    limit = area_limit(table, layer)
    pad = refused_pad(limit, least_side(table, layer), "closest")

    with pytest.raises(DrawError) as error:
        pad_drawing(table, template, [(layer, 0, pad)]).write(tmp_path / "pads.gds")
    island, named_limit = named_areas(str(error.value))[:2]
    assert island < named_limit, str(error.value)


@pytest.mark.parametrize("small_first", [True, False])
def test_small_pad_found_beside_a_large_one(tables, template, tmp_path, small_first):
    table = tables["min_sc"]
    limit = area_limit(table, "MET1")
    large = exact_pad(limit, least_side(table, "MET1"))
    small = refused_pad(limit, least_side(table, "MET1"), "short")
    pitch = 2 * large[1]
    order = [small, large] if small_first else [large, small]
    x_small = 0 if small_first else pitch

    drawing = pad_drawing(table, template, [("MET1", index * pitch, pad) for index, pad in enumerate(order)])
    with pytest.raises(DrawError) as error:
        drawing.write(tmp_path / "pads.gds")
    assert f"({x_small}, 0)" in str(error.value)


def test_area_counts_the_merged_island(tables, template, tmp_path):
    table = tables["min_sc"]
    limit = area_limit(table, "MET1")
    side, length = refused_pad(limit, least_side(table, "MET1"), "short")

    drawing = pad_drawing(table, template, [("MET1", 0, (side, length)), ("MET1", length, (side, length))])
    drawing.write(tmp_path / "pads.gds")
    assert (tmp_path / "pads.gds").is_file()


# drawing input errors

@pytest.mark.parametrize("corners", [(0, 0, 203, 400), (0, 2, 200, 402), (0, 0, 200.5, 400)])
def test_off_grid_box_is_refused(tables, template, corners):
    drawing = Drawing(tables["min_sc"], template, "grid")
    with pytest.raises(DrawError, match="grid"):
        drawing.box("MET1", *corners)


@pytest.mark.parametrize("corners", [(0, 0, 0, 400), (0, 0, 200, 0), (200, 0, 0, 400), (0, 400, 200, 0)])
def test_empty_box_is_refused(tables, template, corners):
    drawing = Drawing(tables["min_sc"], template, "empty")
    with pytest.raises(DrawError, match="empty"):
        drawing.box("MET1", *corners)


@pytest.mark.parametrize("template_path, table_name, expected", [
    (CASES / "no_power_clock.toml", "min_sc", "power_clock"),
    (CASES / "absent.toml", "min_sc", "absent.toml"),
    (SOURCE, "min", "min_sc"),
    (CASES / "off_grid_pitch.toml", "min_sc", "3.682"),
    (CASES / "no_rail_width.toml", "min_sc", "width_um"),
    (CASES / "garbled.toml", "min_sc", "garbled.toml"),
], ids=["missing_key", "absent", "rule_set", "off_grid_pitch", "missing_nested_key", "garbled"])
def test_bad_template_fails_the_run(rules_dir, tmp_path, capsys, template_path, table_name, expected):
    assert template_path.name != "absent.toml" or not template_path.exists()
    output = tmp_path / "buf.gds"

    assert run_slice("buf", template_path, rules_dir / f"{table_name}.json", output) != 0
    assert expected in capsys.readouterr().err
    assert not output.exists()


def test_missing_rule_table(tmp_path):
    with pytest.raises(RuleError, match="absent.json"):
        RuleTable.load(tmp_path / "absent.json")


@pytest.mark.parametrize("garble", [
    "truncated",
    "not_json",
    "no_rules",
    "gds",
])
def test_garbled_rule_table(rules_dir, tables, template, tmp_path, garble):
    text = (rules_dir / "min_sc.json").read_text()
    path = tmp_path / "min_sc.json"
    if garble == "truncated":
        path.write_text(text[: len(text) // 2])
    elif garble == "not_json":
        path.write_text("table = min_sc\n")
    elif garble == "no_rules":
        data = json.loads(text)
        del data["rules"]
        path.write_text(json.dumps(data))
    else:
        table = tables["min_sc"]
        pad = exact_pad(area_limit(table, "MET1"), least_side(table, "MET1"))
        pad_drawing(table, template, [("MET1", 0, pad)]).write(tmp_path / "pads.gds")
        path.write_bytes((tmp_path / "pads.gds").read_bytes())

    with pytest.raises(RuleError, match="min_sc.json"):
        RuleTable.load(path)


def test_garbled_rule_table_fails_the_run(rules_dir, tmp_path, capsys):
    path = tmp_path / "min_sc.json"
    path.write_text((rules_dir / "min_sc.json").read_text()[:1000])

    assert run_slice("buf", SOURCE, path, tmp_path / "buf.gds") != 0
    assert "min_sc.json" in capsys.readouterr().err


# row and pitch

def pitch_limit(rules, template, tracks):
    """Least pitch with the given number of routing tracks, found in grid steps down from the template."""
    pitch = round(template["pitch_um"] * 1000)
    assert len(Row(rules, template).tracks) >= tracks
    while True:
        try:
            row = Row(rules, with_pitch(template, pitch - GRID))
        except DrawError:
            return pitch
        if len(row.tracks) < tracks:
            return pitch
        pitch -= GRID


def test_pitch_without_track_is_refused(tables, template):
    rules = Rules(tables["min_sc"])
    least = pitch_limit(rules, template, 1)

    assert len(Row(rules, with_pitch(template, least)).tracks) == 1
    with pytest.raises(DrawError, match="track"):
        Row(rules, with_pitch(template, least - GRID))


@pytest.mark.parametrize("name", SLICES)
def test_slice_refused_one_step_below_its_pitch(tables, template, name):
    rules = Rules(tables["min_sc"])
    least = pitch_limit(rules, template, TRACKS[name])

    slice_script(name).draw(tables["min_sc"], with_pitch(template, least))
    with pytest.raises(DrawError, match="track"):
        slice_script(name).draw(tables["min_sc"], with_pitch(template, least - GRID))


@pytest.mark.parametrize("name, tracks", [("row", 1), ("buf", 3), ("pfal_and2", 4)])
def test_pitch_refusal_names_the_rule(tables, template, name, tracks):
    table = tables["min_sc"]
    short = with_pitch(template, pitch_limit(Rules(table), template, tracks) - GRID)

    with pytest.raises(DrawError) as error:
        Row(Rules(table), short) if name == "row" else slice_script(name).draw(table, short)
    named = set(RULE_NAME.findall(str(error.value)))
    known = set(RULE_NAME.findall(" ".join(rule["name"] for rule in table.rules)))
    assert named and named <= known, str(error.value)


def well_width(cell):
    return cell.region("NWELL").bbox().height()


def well_to_ndiff(cell):
    ndiff = cell.region("DIFF") & cell.region("NSDM")
    return cell.region("NWELL").bbox().bottom - ndiff.bbox().top


@pytest.mark.parametrize("rule, measure", [("nwell.1", well_width), ("diff/tap.9", well_to_ndiff)])
def test_well_rule_just_past_its_limit(tables, template, written, rule, measure):
    drawn = measure(written)
    assert drawn > tables["min_sc"].rule(rule)

    Row(Rules(table_with(tables["min_sc"], {rule: drawn})), template)
    with pytest.raises(DrawError, match=re.escape(rule)):
        Row(Rules(table_with(tables["min_sc"], {rule: drawn + GRID})), template)


@pytest.mark.parametrize("larger", ["diff/tap.3", "poly.6"])
def test_tap_gap_takes_the_larger_rule(tables, template, larger):
    table = tables["min_sc"]
    base = max(table.rule("diff/tap.3", "ndiff", "pdiff"), table.rule("poly.6", "psd", "ndiff"))
    values = {"diff/tap.3": base, "poly.6": base, larger: base + 10 * GRID}

    row = Row(Rules(table_with(table, values)), template)
    assert row.ndiff[0] - row.ptap[1] == base + 10 * GRID
    assert row.ntap[0] - row.pdiff[1] == base + 10 * GRID


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("far", ["DIFF", "MET1"])
def test_slice_width_clears_the_farthest_shape(tables, template, far, swap):
    table = tables["min_sc"]
    cell = Slice(table, template, "edge")
    grid = cell.width_grid
    halves = [-(-table.rule(*EDGE_SPACING[layer]) // 2) for layer in ("DIFF", "MET1")]

    # the near shape alone fits four grid steps, the far one needs five
    rights = dict.fromkeys(("DIFF", "MET1"), 4 * grid - max(halves) - GRID)
    rights[far] = 4 * grid - min(halves) + GRID
    order = ["MET1", "DIFF"] if swap else ["DIFF", "MET1"]
    for index, layer in enumerate(order):
        y = 700 + 600 * index
        cell.box(layer, 2 * grid, y, rights[layer], y + 300)

    cell.finish()
    for layer, right in rights.items():
        assert 2 * (cell.width - right) >= table.rule(*EDGE_SPACING[layer]), layer
    assert cell.width == 5 * grid


# slices at the source template

@pytest.mark.parametrize("layer", EDGE_SPACING)
def test_shapes_keep_half_spacing_inside_boundary(written, layer):
    table = written.table
    spacing = table.rule(*EDGE_SPACING[layer])
    shapes = written.region(layer)
    if layer in RAIL_LAYERS:
        shapes -= written.rails(layer)
    assert not shapes.is_empty()

    box = shapes.bbox()
    insets = {"left": box.left, "bottom": box.bottom,
              "right": written.width - box.right, "top": written.height - box.top}
    short = {side: inset for side, inset in insets.items() if 2 * inset < spacing}
    assert not short, f"{layer} closer than half of {spacing} nm to the boundary: {short}"


def test_gates_at_table_widths(written):
    table = written.table
    gate_length = table.rule("poly.1a", "poly")
    widths = {"n": table.rule("diff/tap.2", table.nfet, kind="fet_width"),
              "p": table.rule("diff/tap.2", "pfet", kind="fet_width")}
    gates = (written.region("POLY") & written.region("DIFF")).merged()
    kinds = {"n": gates.inside(written.region("NSDM")), "p": gates.inside(written.region("PSDM"))}
    assert kinds["n"].count() + kinds["p"].count() == gates.count()

    for kind, found in kinds.items():
        assert found.count() > 0, kind
        for gate in found.each():
            box = gate.bbox()
            assert gate.is_box(), gate
            assert (box.height(), box.width()) == (widths[kind], gate_length), f"{kind}fet gate at {box}"


def test_one_licon_per_diffusion_site(written):
    diff = written.region("DIFF")
    sites = (diff - written.region("POLY")).merged()
    licons = written.region("CONT").merged()
    on_diff = licons.interacting(diff)
    assert not on_diff.is_empty()

    counts = [licons.interacting(kdb.Region(site)).count() for site in sites.each()]
    assert max(counts) == 1, counts
    assert sum(counts) == on_diff.count()
    assert on_diff.not_inside(sites).is_empty()


def test_power_clock_track(written, template):
    track = template["power_clock"]
    x = round(track["offset_um"] * 1000)
    half = round(track["width_um"] * 1000) // 2
    expected = kdb.Box(x - half, 0, x + half, written.height)
    layer = track["layer"].upper()
    met2 = written.region(layer)

    assert (kdb.Region(expected) - met2).is_empty()
    for y in (0, written.height - 1):
        crossing = met2 & kdb.Region(kdb.Box(0, y, written.width, y + 1))
        assert crossing.bbox() == kdb.Box(x - half, y, x + half, y + 1)
        assert crossing.count() == 1

    rail_width = round(template["rails"]["width_um"] * 1000)
    rails = kdb.Region()
    rails.insert(kdb.Box(0, 0, written.width, rail_width))
    rails.insert(kdb.Box(0, written.height - rail_width, written.width, written.height))
    rail_met1 = written.region("MET1").merged().interacting(rails)
    track_net = met2.merged().interacting(kdb.Region(expected))
    vias = written.region("VIA1").interacting(track_net)
    assert not vias.is_empty()
    assert vias.interacting(rail_met1).is_empty()


def test_standard_cell_marker(written, tables, template, tmp_path):
    marker = written.region("STDCELL")
    assert (marker ^ kdb.Region(written.boundary)).is_empty()

    # contacts are 10 nm further apart under min, so the latch needs a later power-clock track
    name = written.top.name.split("__")[0]
    later = copy.deepcopy(template)
    later["power_clock"]["offset_um"] = 1.21
    plain = write_slice(name, tables["min"], later, tmp_path / f"{name}.gds")
    assert not plain.region("BOUND").is_empty()
    assert plain.region("STDCELL").is_empty()


def test_port_labels_on_metal(written):
    ports = [port["name"] for port in written.ports["ports"]]
    found = {}
    for text_layer, metal in LABEL_LAYERS.items():
        shapes = written.region(metal)
        for text in written.texts(text_layer):
            found.setdefault(text.text_string, []).append(text_layer)
            point = text.text_pos
            spot = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not shapes.interacting(spot).is_empty(), f"{text.text_string} off {metal}"

    assert ports and sorted(found) == sorted(ports)
    assert {name: layers for name, layers in found.items() if len(layers) != 1} == {}


def test_writing_twice_gives_identical_bytes(tables, template, tmp_path):
    table = tables["min_sc"]
    for name in SLICES:
        slice_script(name).draw(table, template).write(tmp_path / "first" / f"{name}.gds")

    # cross a second boundary so that a timestamp would show
    time.sleep(1.05 - time.time() % 1.0)
    for name in SLICES:
        slice_script(name).draw(table, template).write(tmp_path / "second" / f"{name}.gds")
        first = (tmp_path / "first" / f"{name}.gds").read_bytes()
        assert (tmp_path / "second" / f"{name}.gds").read_bytes() == first, name


# failed writes

def test_failed_area_check_removes_earlier_outputs(tables, template, tmp_path):
    table = tables["min_sc"]
    path = tmp_path / "buf.gds"
    slice_script("buf").draw(table, template).write(path)
    assert path.is_file() and path.with_suffix(".json").is_file()

    cell = slice_script("buf").draw(table, template)
    side, length = refused_pad(area_limit(table, "MET1"), least_side(table, "MET1"), "short")
    x = cell.width + 1000
    cell.box("MET1", x, 1000, x + length, 1000 + side)
    with pytest.raises(DrawError, match="area"):
        cell.write(path)
    assert sorted(tmp_path.iterdir()) == []


def test_failed_run_removes_earlier_outputs(rules_dir, tmp_path):
    output = tmp_path / "buf.gds"
    assert run_slice("buf", SOURCE, rules_dir / "min_sc.json", output) == 0
    assert output.is_file()

    assert run_slice("buf", CASES / "no_power_clock.toml", rules_dir / "min_sc.json", output) != 0
    assert sorted(tmp_path.iterdir()) == []


def test_interrupted_write_leaves_no_gds(tables, template, tmp_path):
    (tmp_path / "buf.json.part").mkdir()
    with pytest.raises(OSError):
        slice_script("buf").draw(tables["min_sc"], template).write(tmp_path / "buf.gds")
    assert list(tmp_path.glob("*.gds")) == []


# diffusion against the slice edge

@pytest.mark.parametrize("kind", ["n", "p"])
def test_diffusion_row_too_near_the_edge_is_refused(tables, template, kind):
    table = tables["min_sc"]
    cell = Slice(table, template, "edge_row")
    edge = cell.edge_offsets()
    least = edge["diff"] if kind == "n" else edge["pdiff"]
    items = [("c", "X"), ("g", "G"), ("c", "Z")]

    cell.strip(kind, least, items)
    with pytest.raises(DrawError, match="from the slice edge"):
        Slice(table, template, "edge_row").strip(kind, least - GRID, items)


def test_pdiff_keeps_the_well_enclosure_on_the_right(tables, template):
    table = tables["min_sc"]
    rules = Rules(table)
    widths = {}
    for kind in ("n", "p"):
        cell = Slice(table, template, "edge_right")
        row = cell.strip(kind, cell.edge_offsets()["pdiff"], [("c", "X"), ("g", "G"), ("c", "Z")])
        widths[kind] = cell.content_right() - row["extent"][1]
    assert widths["p"] >= rules.pdiff_well > widths["n"]

import functools
import importlib.util
import itertools
import json
import subprocess
from collections import Counter

import klayout.db as kdb
import pytest

from conftest import ROOT
from chmig.geometry.draw import load_template
from chmig.geometry.model import CONDUCTORS, DRAWN, ModelError, load_slice, maximal_rectangles
from chmig.rules.table import RuleTable
from chmig.slicefile import SliceFileError

CASES = ROOT / "tests" / "cases" / "model"
SOURCE = ROOT / "templates" / "source.toml"
SLICES = ("buf", "pfal_and2")
DEVICE_COUNT = {"buf": 6, "pfal_and2": 12}
SIZES = {"nfet": (360, 150), "pfet": (420, 150)}

# free room in buf, away from every drawn shape and the PC track
FREE = (200, 2000, 500, 2300)


@pytest.fixture(scope="session")
def layer_map(rules_dir):
    return rules_dir / "layermap.json"


@pytest.fixture(scope="session")
def calma(layer_map):
    return {key: tuple(entry["calma"]) for key, entry in json.loads(layer_map.read_text()).items()}


@functools.cache
def slice_script(name):
    spec = importlib.util.spec_from_file_location(f"slice_{name}", ROOT / "slices" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def drawn(rules_dir, tmp_path_factory):
    table = RuleTable.load(rules_dir / "min_sc.json")
    template = load_template(SOURCE)
    out = tmp_path_factory.mktemp("gds")
    paths = {}
    for name in SLICES:
        gds = out / f"{name}__source.gds"
        slice_script(name).draw(table, template).write(gds)
        paths[name] = (gds, gds.with_suffix(".json"))
    return paths


@pytest.fixture(scope="session")
def models(drawn, layer_map):
    return {name: load_slice(gds, ports, layer_map) for name, (gds, ports) in drawn.items()}


# schematic side

@pytest.fixture(scope="session")
def schematics(tmp_path_factory):
    out = tmp_path_factory.mktemp("schematic")
    netlists = {}
    for name in SLICES:
        result = subprocess.run(["make", "--no-print-directory", "-f", "schematics/netlist.mk", f"SLICE={name}",
                                 f"OUT={out}"], cwd=ROOT, capture_output=True, text=True)
        if result.returncode:
            pytest.fail(f"xschem netlist of {name} failed:\n{result.stdout}{result.stderr}")
        netlists[name] = read_netlist(out / f"{name}.spice")
    return netlists


def read_netlist(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, devices = None, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = set(words[2:])
        elif words[0][0].upper() in "XM":
            drain, gate, source, _, model = words[1:6]
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            kinds = [kind for kind in ("nfet", "pfet") if kind in model]
            assert len(kinds) == 1, f"{path}: unknown device model {model}"
            size = (round(float(values["W"]) * 1000), round(float(values["L"]) * 1000))
            devices.append((kinds[0], size, gate, frozenset((drain, source))))
    assert ports and devices, f"{path}: no subckt or no devices"
    return ports, devices


def layout_devices(model):
    return [(device.kind, (device.w, device.l), device.gate, frozenset(device.diffusion))
            for device in model.devices]


def same_circuit(first, second, ports):
    """Equal multisets of devices under some one-to-one renaming of the internal nets."""
    def internal(devices):
        return sorted({net for _, _, gate, pair in devices for net in (gate, *pair)} - ports)

    ours, theirs = internal(first), internal(second)
    if len(ours) != len(theirs):
        return False
    wanted = Counter(second)
    for names in itertools.permutations(theirs):
        rename = dict(zip(ours, names))
        renamed = Counter((kind, size, rename.get(gate, gate), frozenset(rename.get(net, net) for net in pair))
                          for kind, size, gate, pair in first)
        if renamed == wanted:
            return True
    return False


@pytest.mark.parametrize("name", SLICES)
def test_devices_match_schematic(models, schematics, name):
    model = models[name]
    ports, devices = schematics[name]
    assert len(model.devices) == DEVICE_COUNT[name]
    assert {port.name for port in model.ports} == ports
    assert same_circuit(layout_devices(model), devices, ports), \
        f"layout {sorted(map(str, layout_devices(model)))}\nschematic {sorted(map(str, devices))}"


@pytest.mark.parametrize("name", SLICES)
def test_device_sizes(models, name):
    for device in models[name].devices:
        assert (device.w, device.l) == SIZES[device.kind], device
        assert device.current == "x"


def test_comparison_tells_circuits_apart(models, schematics):
    ports, devices = schematics["pfal_and2"]
    assert not same_circuit(layout_devices(models["buf"]), devices, ports)

    ours = layout_devices(models["pfal_and2"])
    kind, size, gate, pair = ours[0]
    swapped = [(kind, size, "A" if gate != "A" else "B", pair)] + ours[1:]
    assert not same_circuit(swapped, devices, ports)

    # mid and dmid exchanged on one device only
    internal = sorted({net for _, _, _, pair in ours for net in pair} - ports)
    index = next(number for number, (_, _, _, pair) in enumerate(ours) if internal[0] in pair)
    kind, size, gate, pair = ours[index]
    moved = frozenset(internal[1] if net == internal[0] else net for net in pair)
    assert not same_circuit(ours[:index] + [(kind, size, gate, moved)] + ours[index + 1:], devices, ports)


def test_summary(models):
    summary = models["buf"].summary()
    assert summary["devices"] == {"nfet": 4, "pfet": 2}
    assert summary["text"] == "4 nfet 0.36/0.15, 2 pfet 0.42/0.15"
    assert [(entry["kind"], entry["w_um"], entry["l_um"]) for entry in summary["sizes"]].count(("nfet", 0.36, 0.15)) == 4
    assert models["pfal_and2"].summary()["devices"] == {"nfet": 10, "pfet": 2}


@pytest.mark.parametrize("points, expected", [
    # a U: two posts and the base
    ([(0, 0), (0, 300), (100, 300), (100, 100), (200, 100), (200, 300), (300, 300), (300, 0)],
     [(0, 0, 100, 300), (0, 0, 300, 100), (200, 0, 300, 300)]),
    # a cross: the two bars through the middle
    ([(100, 0), (100, 100), (0, 100), (0, 200), (100, 200), (100, 300), (200, 300), (200, 200), (300, 200),
      (300, 100), (200, 100), (200, 0)],
     [(0, 100, 300, 200), (100, 0, 200, 300)]),
])
def test_maximal_rectangles(points, expected):
    polygon = kdb.Polygon([kdb.Point(*point) for point in points])
    assert sorted((box.left, box.bottom, box.right, box.top) for box in maximal_rectangles(polygon)) == expected


def test_maximal_rectangles_of_a_ring():
    ring = kdb.Polygon(kdb.Box(0, 0, 300, 300))
    ring.insert_hole(kdb.Box(100, 100, 200, 200))
    assert sorted((box.left, box.bottom, box.right, box.top) for box in maximal_rectangles(ring)) == [
        (0, 0, 100, 300), (0, 0, 300, 100), (0, 200, 300, 300), (200, 0, 300, 300)]


def region_of(rectangles):
    return kdb.Region([kdb.Box(*rectangle.box) for rectangle in rectangles]).merged()


@pytest.mark.parametrize("name", SLICES)
def test_rectangles_are_maximal_and_cover_each_layer(drawn, models, calma, name):
    layout = kdb.Layout()
    layout.read(str(drawn[name][0]))
    top = layout.top_cell()

    def drawn_region(key):
        index = layout.find_layer(kdb.LayerInfo(*calma[key]))
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()

    model = models[name]
    for key in DRAWN:
        region = drawn_region(key) - drawn_region("POLY") if key == "DIFF" else drawn_region(key)
        rectangles = model.on(key)
        assert (region_of(rectangles) ^ region).is_empty(), key
        for rectangle in rectangles:
            assert (rectangle.net is not None) == (key in CONDUCTORS), rectangle
            left, bottom, right, top_y = rectangle.box
            for grown in ((left - 5, bottom, right, top_y), (left, bottom - 5, right, top_y),
                          (left, bottom, right + 5, top_y), (left, bottom, right, top_y + 5)):
                assert not (kdb.Region(kdb.Box(*grown)) - region).is_empty(), f"{rectangle} is not maximal"

    gates = (drawn_region("DIFF") & drawn_region("POLY")).merged()
    assert (gates ^ kdb.Region([kdb.Box(*device.box) for device in model.devices])).is_empty()


def test_ports_name_their_nets(models):
    model = models["buf"]
    assert model.nets == ["A", "A_N", "Y", "Y_N", "PC", "VDD", "VSS"]
    taps = sorted(model.on("TAP"), key=lambda rectangle: rectangle.bottom)
    assert [tap.net for tap in taps] == ["VSS", "VDD"]
    assert [rectangle.net for rectangle in model.on("MET2")] == ["PC"]
    assert model.boundary == (0, 0, 2300, 4600)


def test_series_nodes_get_stable_names(models, drawn, layer_map):
    model = models["pfal_and2"]
    assert model.nets[-2:] == ["n1", "n2"]
    first = min(model.on("DIFF", "n1"), key=lambda rectangle: rectangle.left)
    second = min(model.on("DIFF", "n2"), key=lambda rectangle: rectangle.left)
    assert first.left < second.left
    again = load_slice(*drawn["pfal_and2"], layer_map)
    assert again.rectangles == model.rectangles and again.devices == model.devices


# edited layouts

def edited(drawn, tmp_path, calma, change, name="buf"):
    gds, ports = drawn[name]
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def shapes(key):
        return top.shapes(layout.layer(*calma[key]))

    change(shapes)
    path = tmp_path / gds.name
    layout.write(str(path))
    return path, ports


def refused(gds, ports, layer_map, *fragments):
    with pytest.raises(SliceFileError) as caught:
        load_slice(gds, ports, layer_map)
    for fragment in fragments:
        assert fragment in str(caught.value)


def label_of(shapes, key, text):
    found = [shape for shape in shapes(key).each() if shape.is_text() and shape.text_string == text]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("x", [499, 501])
def test_vertex_off_grid_is_refused(drawn, tmp_path, calma, layer_map, x):
    gds, ports = edited(drawn, tmp_path, calma,
                        lambda shapes: shapes("MET2").insert(kdb.Box(FREE[0], FREE[1], x, FREE[3])))
    refused(gds, ports, layer_map, "MET2 vertex (0.", f"0.{x}", "off the 5 nm grid")


def test_vertex_on_grid_is_read(drawn, tmp_path, calma, layer_map):
    gds, ports = edited(drawn, tmp_path, calma, lambda shapes: shapes("MET2").insert(kdb.Box(*FREE)))
    model = load_slice(gds, ports, layer_map)
    assert [rectangle.box for rectangle in model.on("MET2", "n1")] == [FREE]


def test_diagonal_edge_is_refused(drawn, tmp_path, calma, layer_map):
    left, bottom, right, top = FREE
    points = [kdb.Point(left, bottom), kdb.Point(left, top), kdb.Point(right - 5, top),
              kdb.Point(right, top - 5), kdb.Point(right, bottom)]
    gds, ports = edited(drawn, tmp_path, calma, lambda shapes: shapes("MET2").insert(kdb.Polygon(points)))
    refused(gds, ports, layer_map, "MET2 shape has a non-rectilinear edge", "(0.495, 2.300) um", "(0.500, 2.295) um")


def test_bent_shape_is_cut_into_overlapping_rectangles(drawn, tmp_path, calma, layer_map):
    left, bottom, right, top = FREE
    points = [kdb.Point(left, bottom), kdb.Point(left, top), kdb.Point(left + 100, top),
              kdb.Point(left + 100, bottom + 100), kdb.Point(right, bottom + 100), kdb.Point(right, bottom)]
    gds, ports = edited(drawn, tmp_path, calma, lambda shapes: shapes("MET2").insert(kdb.Polygon(points)))
    model = load_slice(gds, ports, layer_map)
    assert sorted(rectangle.box for rectangle in model.on("MET2", "n1")) == [
        (left, bottom, left + 100, top), (left, bottom, right, bottom + 100)]


@pytest.mark.parametrize("calma_unknown, text", [((68, 21), False), ((71, 20), False), ((71, 5), True)])
def test_unknown_layer_is_refused(drawn, tmp_path, layer_map, calma_unknown, text):
    gds, ports = drawn["buf"]
    layout = kdb.Layout()
    layout.read(str(gds))
    shapes = layout.top_cell().shapes(layout.layer(*calma_unknown))
    shapes.insert(kdb.Text("X", kdb.Trans(FREE[0], FREE[1])) if text else kdb.Box(*FREE))
    path = tmp_path / gds.name
    layout.write(str(path))
    refused(path, ports, layer_map, f"unknown layer {calma_unknown[0]}/{calma_unknown[1]} at (0.200, 2.000) um")


def test_missing_label_is_refused(drawn, tmp_path, calma, layer_map):
    gds, ports = edited(drawn, tmp_path, calma, lambda shapes: shapes("LITXT").erase(label_of(shapes, "LITXT", "A")))
    refused(gds, ports, layer_map, "port A has no label")


def move_label(shapes, name, onto, text=None):
    target = label_of(shapes, "MET1TXT", onto).text_pos
    old = [key for key in ("LITXT", "MET1TXT") if any(shape.is_text() and shape.text_string == name
                                                        for shape in shapes(key).each())]
    for key in old:
        shapes(key).erase(label_of(shapes, key, name))
    shapes("MET1TXT").insert(kdb.Text(text or name, kdb.Trans(target.x, target.y)))


def test_label_on_another_port_net_is_refused(drawn, tmp_path, calma, layer_map):
    gds, ports = edited(drawn, tmp_path, calma, lambda shapes: move_label(shapes, "A", "Y"))
    refused(gds, ports, layer_map, "labels of different ports lie on one net", "A on MET1TXT", "Y on MET1TXT")


def test_label_naming_no_port_is_refused(drawn, tmp_path, calma, layer_map):
    def change(shapes):
        target = label_of(shapes, "MET1TXT", "Y").text_pos
        shapes("MET1TXT").insert(kdb.Text("Q", kdb.Trans(target.x, target.y)))

    gds, ports = edited(drawn, tmp_path, calma, change)
    refused(gds, ports, layer_map, "label Q on MET1TXT", "names no port")


def test_label_off_metal_is_refused(drawn, tmp_path, calma, layer_map):
    def change(shapes):
        shapes("LITXT").erase(label_of(shapes, "LITXT", "A"))
        shapes("LITXT").insert(kdb.Text("A", kdb.Trans(1150, 2600)))

    gds, ports = edited(drawn, tmp_path, calma, change)
    refused(gds, ports, layer_map, "label A on LITXT at (1.150, 2.600) um has no drawn li1 under it")


def second_pc(shapes):
    shapes("MET2").insert(kdb.Box(*FREE))
    shapes("MET2TXT").insert(kdb.Text("PC", kdb.Trans((FREE[0] + FREE[2]) // 2, (FREE[1] + FREE[3]) // 2)))


def test_port_on_two_nets_is_refused_unless_joined(drawn, tmp_path, calma, layer_map):
    gds, ports = edited(drawn, tmp_path, calma, second_pc)
    refused(gds, ports, layer_map, "port PC labels 2 separate nets")

    data = json.loads(ports.read_text())
    data["joined"] = ["PC"]
    joined = tmp_path / "joined.json"
    joined.write_text(json.dumps(data))
    model = load_slice(gds, joined, layer_map)
    assert sorted(rectangle.box for rectangle in model.on("MET2", "PC")) == sorted([(1010, 0, 1310, 4600), FREE])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unnamed_nets_named_by_place_in_either_order(drawn, tmp_path, calma, layer_map, order):
    # the left box is the higher one, so a name by height alone would come out reversed
    boxes = [(200, 2600, 500, 2900), (600, 2000, 800, 2300)]

    def change(shapes):
        for index in order:
            shapes("MET2").insert(kdb.Box(*boxes[index]))

    gds, ports = edited(drawn, tmp_path, calma, change)
    model = load_slice(gds, ports, layer_map)
    assert [rectangle.box for rectangle in model.on("MET2", "n1")] == [boxes[0]]
    assert [rectangle.box for rectangle in model.on("MET2", "n2")] == [boxes[1]]


def test_notched_gate_is_refused(drawn, models, tmp_path, calma, layer_map):
    left, bottom, right, top = models["buf"].devices[0].box
    gds, ports = edited(drawn, tmp_path, calma,
                        lambda shapes: shapes("POLY").insert(kdb.Box(right, bottom, right + 5, bottom + 180)))
    refused(gds, ports, layer_map, f"gate at (0.{left}, 0.{bottom}) um to (0.{right + 5}, 1.045) um is not a rectangle")


def test_longer_gate_is_read(drawn, models, tmp_path, calma, layer_map):
    left, bottom, right, top = models["buf"].devices[0].box
    gds, ports = edited(drawn, tmp_path, calma,
                        lambda shapes: shapes("POLY").insert(kdb.Box(right, bottom, right + 5, top)))
    device = load_slice(gds, ports, layer_map).devices[0]
    assert (device.w, device.l, device.box) == (360, 155, (left, bottom, right + 5, top))


# a device drawn right of the slice, outside every well and implant band
SPARE_DIFF = (3000, 685, 3400, 1045)


def spare_device(poly, extra=()):
    def change(shapes):
        shapes("DIFF").insert(kdb.Box(*SPARE_DIFF))
        shapes("POLY").insert(kdb.Box(*poly))
        for key, box in extra:
            shapes(key).insert(kdb.Box(*box))
    return change


@pytest.mark.parametrize("poly, message", [
    ((3000, 555, 3150, 1175), "has source/drain diffusion on its right side, not on two opposite sides"),
    ((2995, 555, 3145, 1175), "has source/drain diffusion on its right side, not on two opposite sides"),
    ((3250, 555, 3400, 1175), "has source/drain diffusion on its left side, not on two opposite sides"),
    ((3000, 555, 3400, 1175), "has no source/drain diffusion beside it"),
])
def test_gate_without_two_sides_is_refused(drawn, tmp_path, calma, layer_map, poly, message):
    gds, ports = edited(drawn, tmp_path, calma, spare_device(poly))
    refused(gds, ports, layer_map, message)


@pytest.mark.parametrize("extra, message", [
    ((), "is outside the n-well but not wholly under nsdm"),
    ((("NSDM", (2900, 500, 3500, 1200)), ("NWELL", (3100, 500, 3500, 1200))), "lies partly in the n-well"),
    ((("NSDM", (2900, 500, 3500, 1200)), ("NWELL", (2900, 500, 3500, 1200))), "is inside the n-well but not wholly under psdm"),
    ((("NSDM", (2900, 500, 3080, 1200)),), "is outside the n-well but not wholly under nsdm"),
])
def test_gate_kind_needs_its_implant_and_well(drawn, tmp_path, calma, layer_map, extra, message):
    gds, ports = edited(drawn, tmp_path, calma, spare_device((3005, 555, 3155, 1175), extra))
    refused(gds, ports, layer_map, "gate at (3.005, 0.685) um to (3.155, 1.045) um", message)


@pytest.mark.parametrize("extra, kind", [
    ((("NSDM", (2900, 500, 3500, 1200)),), "nfet"),
    ((("PSDM", (2900, 500, 3500, 1200)), ("NWELL", (2900, 500, 3500, 1200))), "pfet"),
])
def test_spare_gate_is_read(drawn, tmp_path, calma, layer_map, extra, kind):
    gds, ports = edited(drawn, tmp_path, calma, spare_device((3005, 555, 3155, 1175), extra))
    spare = [device for device in load_slice(gds, ports, layer_map).devices if device.box[0] == 3005]
    assert len(spare) == 1
    device = spare[0]
    assert (device.kind, device.w, device.l, device.current) == (kind, 360, 150, "x")
    assert device.gate.startswith("n") and all(net.startswith("n") for net in device.diffusion)
    assert device.diffusion[0] != device.diffusion[1]


# inputs

def test_garbled_gds_is_refused(drawn, layer_map, tmp_path):
    # written here, because the repository never holds a .gds file
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("HEADER 600\nthis is not a stream file\n")
    refused(garbled, drawn["buf"][1], layer_map, "cannot read the GDS")


def test_truncated_gds_is_refused(drawn, tmp_path, layer_map):
    gds, ports = drawn["buf"]
    data = gds.read_bytes()
    cut = tmp_path / gds.name
    cut.write_bytes(data[:len(data) // 2])
    refused(cut, ports, layer_map, "cannot read the GDS")


def test_missing_gds_is_refused(drawn, tmp_path, layer_map):
    refused(tmp_path / "none.gds", drawn["buf"][1], layer_map, "no GDS")


def test_missing_port_file_is_refused(drawn, tmp_path, layer_map):
    refused(drawn["buf"][0], tmp_path / "none.json", layer_map, "no port file")


def test_port_file_of_another_cell_is_refused(drawn, layer_map):
    refused(drawn["buf"][0], drawn["pfal_and2"][1], layer_map,
            "top cell buf__source differs from cell pfal_and2__source")


def test_boundary_one_step_off_is_refused(drawn, tmp_path, layer_map):
    gds, ports = drawn["buf"]
    data = json.loads(ports.read_text())
    data["boundary_nm"][2] += 5
    changed = tmp_path / "ports.json"
    changed.write_text(json.dumps(data))
    refused(gds, changed, layer_map, "boundary [0, 0, 2300, 4600] nm differs from [0, 0, 2305, 4600] nm")


@pytest.mark.parametrize("case, message", [
    ("garbled_layermap.json", "layer map is not valid JSON"),
    ("no_nwell_layermap.json", "layer map has no NWELL"),
    ("none.json", "no layer map"),
])
def test_bad_layer_map_is_refused(drawn, case, message):
    with pytest.raises(ModelError if case == "no_nwell_layermap.json" else SliceFileError) as caught:
        load_slice(*drawn["buf"], CASES / case)
    assert message in str(caught.value)

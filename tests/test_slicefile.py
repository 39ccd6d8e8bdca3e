import json
import re

import klayout.db as db
import pytest

from conftest import ROOT
from chmig.slicefile import PortLabels, SliceFileError, load_layout, load_port_file

LAYER_MAP = ROOT / "tests" / "cases" / "lef" / "layermap.json"
CALMA = {key: tuple(entry["calma"]) for key, entry in json.loads(LAYER_MAP.read_text()).items()}

PORT_FILE = {
    "cell": "buf__source",
    "template": "source",
    "rule_set": "min_sc",
    "boundary_nm": [0, 0, 5040, 3680],
    "ports": [
        {"name": "A", "direction": "INPUT", "use": "SIGNAL"},
        {"name": "Y", "direction": "OUTPUT", "use": "SIGNAL"},
        {"name": "PC", "direction": "INPUT", "use": "CLOCK"},
        {"name": "VDD", "direction": "INOUT", "use": "POWER"},
        {"name": "VSS", "direction": "INOUT", "use": "GROUND"},
    ],
    "joined": ["VDD", "VSS"],
}


def port_file(tmp_path, change=None):
    data = json.loads(json.dumps(PORT_FILE))
    if change is not None:
        change(data)
    path = tmp_path / "buf__source.json"
    path.write_text(json.dumps(data))
    return path


def refused(path, message):
    with pytest.raises(SliceFileError) as caught:
        load_port_file(path)
    text = str(caught.value)
    assert text.startswith(f"{path}: "), text
    assert re.search(message, text), text


# port file

def test_port_file_read(tmp_path):
    ports = load_port_file(port_file(tmp_path))
    assert ports.cell == "buf__source"
    assert ports.boundary_nm == (0, 0, 5040, 3680)
    assert [(port.name, port.direction, port.use) for port in ports.ports] == [
        (entry["name"], entry["direction"], entry["use"]) for entry in PORT_FILE["ports"]]
    assert ports.joined == ("VDD", "VSS")
    assert (ports.template, ports.rule_set) == ("source", "min_sc")


def test_optional_keys_may_be_left_out(tmp_path):
    def strip(data):
        for key in ("template", "rule_set", "joined"):
            del data[key]

    ports = load_port_file(port_file(tmp_path, strip))
    assert (ports.joined, ports.template, ports.rule_set) == ((), None, None)


def test_direction_and_use_are_read_in_upper_case(tmp_path):
    def lower(data):
        data["ports"][0].update(direction="input", use="signal")

    port = load_port_file(port_file(tmp_path, lower)).ports[0]
    assert (port.direction, port.use) == ("INPUT", "SIGNAL")


def test_boundary_one_grid_step_wide(tmp_path):
    ports = load_port_file(port_file(tmp_path, lambda data: data.update(boundary_nm=[0, 0, 5, 5])))
    assert ports.boundary_nm == (0, 0, 5, 5)


def test_port_file_missing(tmp_path):
    refused(tmp_path / "absent.json", r"no port file$")


@pytest.mark.parametrize("text, message", [
    ('{"cell": "buf__source", "ports": [', r"port file is not valid JSON"),
    ("[]", r"port file is not a JSON object"),
])
def test_port_file_garbled(tmp_path, text, message):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    refused(path, message)


def test_port_file_not_text(tmp_path):
    path = tmp_path / "binary.json"
    path.write_bytes(b"\xff\xfe{}")
    refused(path, r"port file is not valid JSON")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("cell"), r"port file has no cell name"),
    (lambda data: data.update(cell=""), r"port file has no cell name"),
    (lambda data: data.pop("boundary_nm"), r"boundary_nm must be four integers"),
    (lambda data: data.update(boundary_nm=[0, 0, 5040]), r"boundary_nm must be four integers"),
    (lambda data: data.update(boundary_nm=[0, 0, 5040.0, 3680]), r"boundary_nm must be four integers"),
    (lambda data: data.update(boundary_nm=[False, 0, 5040, 3680]), r"boundary_nm must be four integers"),
    (lambda data: data.update(boundary_nm=[0, 0, 5042, 3680]),
     r"boundary_nm \[0, 0, 5042, 3680\] is off the 5 nm grid"),
    (lambda data: data.update(boundary_nm=[0, 0, 0, 3680]), r"boundary_nm \[0, 0, 0, 3680\] is empty"),
    (lambda data: data.update(boundary_nm=[0, 3680, 5040, 0]), r"boundary_nm \[0, 3680, 5040, 0\] is empty"),
    (lambda data: data.update(template=1), r"template must be a name"),
    (lambda data: data.update(rule_set=None), r"rule_set must be a name"),
], ids=["no_cell", "empty_cell", "no_boundary", "three_values", "float", "bool", "off_grid", "no_width",
        "upside_down", "template", "rule_set"])
def test_port_file_header(tmp_path, change, message):
    refused(port_file(tmp_path, change), message)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("ports"), r"port file lists no ports"),
    (lambda data: data["ports"].clear(), r"port file lists no ports"),
    (lambda data: data["ports"][4].pop("use"), r"port 5 needs string name, direction and use"),
    (lambda data: data["ports"].append("A"), r"port 6 needs string name, direction and use"),
    (lambda data: data["ports"][1].update(name=""), r"port 2 has an unusable name ''"),
    (lambda data: data["ports"][1].update(name="Y N"), r"port 2 has an unusable name 'Y N'"),
    (lambda data: data["ports"].append(dict(data["ports"][0])), r"port A is listed twice"),
    (lambda data: data["ports"][1].update(direction="OUT"), r"port Y has unknown direction OUT"),
    (lambda data: data["ports"][0].update(use="DATA"), r"port A has unknown use DATA"),
    (lambda data: data["ports"][2].update(use="SIGNAL"), r"port PC must have use CLOCK, not SIGNAL"),
    (lambda data: data["ports"][3].update(use="GROUND"), r"port VDD must have use POWER, not GROUND"),
    (lambda data: data["ports"][4].update(use="POWER"), r"port VSS must have use GROUND, not POWER"),
    (lambda data: data.update(joined="VDD"), r"joined must list ports of the file"),
    (lambda data: data.update(joined=["VDD", "VPWR"]), r"joined must list ports of the file"),
], ids=["no_ports", "empty_ports", "no_use", "not_a_table", "empty_name", "space_in_name", "twice",
        "direction", "use", "pc_use", "vdd_use", "vss_use", "joined_text", "joined_unknown"])
def test_port_file_entries(tmp_path, change, message):
    refused(port_file(tmp_path, change), message)


# layout

def write_layout(path, names=("buf__source",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in names:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*CALMA["MET1"])).insert(db.Box(0, 0, 500, 200))
    layout.write(str(path))
    return path


def test_layout_read(tmp_path):
    layout, top = load_layout(write_layout(tmp_path / "slice.gds"))
    assert top.name == "buf__source"
    assert layout.dbu == pytest.approx(0.001)


def test_layout_missing(tmp_path):
    with pytest.raises(SliceFileError, match=r"absent\.gds: no GDS$"):
        load_layout(tmp_path / "absent.gds")


def test_layout_garbage(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_text("not a layout\n")
    with pytest.raises(SliceFileError, match=r"garbage\.gds: cannot read the GDS"):
        load_layout(path)


def test_layout_truncated(tmp_path):
    whole = write_layout(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "broken.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(SliceFileError, match=r"broken\.gds: cannot read the GDS"):
        load_layout(path)


@pytest.mark.parametrize("names, found", [
    (("stray", "buf__source"), r"2 \(buf__source, stray\)"),
    ((), r"0 \(none\)"),
], ids=["two", "none"])
def test_layout_needs_one_top_cell(tmp_path, names, found):
    path = write_layout(tmp_path / "slice.gds", names)
    with pytest.raises(SliceFileError, match=rf"expected one top cell, found {found}"):
        load_layout(path)


# top-cell labels

LABEL_LAYERS = [("li1", key, CALMA[key]) for key in ("LITXT", "LI")]
LABEL_LAYERS += [("met1", key, CALMA[key]) for key in ("MET1TXT", "MET1")]


def at(point):
    return f"({point.x}, {point.y}) dbu"


class Labelled:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("slice")

    def box(self, key, rect, cell=None):
        (cell or self.top).shapes(self.layout.layer(*CALMA[key])).insert(db.Box(*rect))

    def label(self, key, text, x, y, cell=None):
        (cell or self.top).shapes(self.layout.layer(*CALMA[key])).insert(db.Text(text, db.Trans(x, y)))

    def labels(self, layers=LABEL_LAYERS):
        return PortLabels(self.layout, self.top, layers, "slice.gds", at)

    def drawn(self):
        return {metal: db.Region(self.top.begin_shapes_rec(self.layout.layer(*CALMA[key]))).merged()
                for metal, key in (("li1", "LI"), ("met1", "MET1"))}


def test_one_piece_for_each_labelled_shape():
    drawing = Labelled()
    drawing.box("MET1", (0, 0, 1000, 200))
    drawing.box("MET1", (900, 0, 1100, 800))
    drawing.box("LI", (2000, 0, 2170, 800))
    drawing.label("MET1", "A", 100, 100)
    drawing.label("MET1TXT", "A", 1000, 700)
    drawing.label("LITXT", "A", 2085, 400)

    pieces = drawing.labels().pieces("A", drawing.drawn())
    assert [(piece.metal, piece.point) for piece in pieces] == [("li1", db.Point(2085, 400)),
                                                                ("met1", db.Point(1000, 700))]
    assert pieces[1].region.area() == 1000 * 200 + 200 * 800 - 100 * 200


def test_label_without_metal():
    drawing = Labelled()
    drawing.box("MET1", (0, 0, 1000, 200))
    drawing.label("MET1TXT", "A", 1500, 100)
    with pytest.raises(SliceFileError, match=r"^slice\.gds: label A on MET1TXT at \(1500, 100\) dbu "
                                             r"has no drawn met1 under it$"):
        drawing.labels().pieces("A", drawing.drawn())


@pytest.mark.parametrize("layers, metals", [
    (LABEL_LAYERS, "li1 or met1"),
    (LABEL_LAYERS[:2], "li1"),
    ([(metal, key, CALMA[key]) for metal, key in (("li1", "LI"), ("met1", "MET1"), ("met2", "MET2"))],
     "li1, met1 or met2"),
], ids=["two", "one", "three"])
def test_label_only_in_a_subcell(layers, metals):
    drawing = Labelled()
    inner = drawing.layout.create_cell("inner")
    drawing.box("LI", (0, 0, 170, 500), cell=inner)
    drawing.label("LITXT", "A", 85, 250, cell=inner)
    drawing.top.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Vector(1000, 0))))
    with pytest.raises(SliceFileError, match=rf"^slice\.gds: port A has no label on {metals} in top cell slice$"):
        drawing.labels(layers).pieces("A", drawing.drawn())

import json
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import PDK_ROOT, ROOT
from chmig.writers import lef

LAYER_MAP = ROOT / "tests" / "cases" / "lef" / "layermap.json"
CALMA = {key: tuple(entry["calma"]) for key, entry in json.loads(LAYER_MAP.read_text()).items()}
CELL = "buf__source"
BOUNDARY = [0, 0, 5040, 3680]

PORTS = [
    {"name": "A", "direction": "INPUT", "use": "SIGNAL"},
    {"name": "Y", "direction": "OUTPUT", "use": "SIGNAL"},
    {"name": "PC", "direction": "INPUT", "use": "CLOCK"},
    {"name": "VDD", "direction": "INOUT", "use": "POWER"},
    {"name": "VSS", "direction": "INOUT", "use": "GROUND"},
]

# drawn shapes in nm
A_SHAPE = [(500, 1000, 700, 2000), (500, 1000, 1500, 1200)]
PC_TRACK = (0, 2300, 5040, 2600)
VSS_RAIL = (0, 0, 5040, 480)
VDD_RAIL = (0, 3200, 5040, 3680)
Y_SHAPE = (4000, 800, 4170, 2000)
LI_OTHER = (2000, 600, 2170, 1500)
MET1_OTHER = (3000, 1000, 3200, 2000)
SUBCELL_LI = (0, 0, 170, 500)
SUBCELL_AT = (2600, 700)
INNER = (SUBCELL_AT[0], SUBCELL_AT[1], SUBCELL_AT[0] + SUBCELL_LI[2], SUBCELL_AT[1] + SUBCELL_LI[3])


class Slice:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.ports = json.loads(json.dumps(PORTS))
        self.boundary = list(BOUNDARY)

    def layer(self, key):
        return self.layout.layer(*CALMA[key])

    def box(self, key, rect, cell=None):
        (cell or self.top).shapes(self.layer(key)).insert(db.Box(*rect))

    def label(self, key, text, x, y):
        self.top.shapes(self.layer(key)).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    def write(self, folder):
        gds = folder / f"{CELL}.gds"
        self.layout.write(str(gds))
        ports = folder / f"{CELL}.json"
        ports.write_text(json.dumps({"cell": CELL, "boundary_nm": self.boundary, "ports": self.ports}))
        return gds, ports


def draw_slice():
    drawing = Slice()
    drawing.box("BOUND", BOUNDARY)

    for rect in A_SHAPE:
        drawing.box("MET1", rect)
    drawing.label("MET1PIN", "A", 600, 1800)

    drawing.box("LI", Y_SHAPE)
    drawing.label("LITXT", "Y", 4085, 1500)

    drawing.box("MET2", PC_TRACK)
    drawing.label("MET2PIN", "PC", 2500, 2450)

    drawing.box("MET1", VSS_RAIL)
    drawing.label("MET1PIN", "VSS", 100, 240)
    drawing.box("MET1", VDD_RAIL)
    drawing.label("MET1TXT", "VDD", 100, 3440)

    drawing.box("LI", LI_OTHER)
    drawing.box("MET1", MET1_OTHER)
    child = drawing.layout.create_cell("inner")
    drawing.box("LI", SUBCELL_LI, cell=child)
    drawing.top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(*SUBCELL_AT))))
    return drawing


# an inverter between rails, with A on the gate, Y on both drains and PC on the pull-up source
N_DIFF = (1000, 800, 2000, 1220)
P_DIFF = (1000, 2500, 2000, 2920)
GATE_POLY = (1400, 600, 1550, 3100)


def draw_inverter():
    drawing = Slice()
    drawing.box("BOUND", BOUNDARY)
    drawing.box("MET1", VSS_RAIL)
    drawing.label("MET1PIN", "VSS", 100, 240)
    drawing.box("MET1", VDD_RAIL)
    drawing.label("MET1TXT", "VDD", 100, 3440)
    drawing.box("MET2", PC_TRACK)
    drawing.label("MET2PIN", "PC", 2500, 2450)

    drawing.box("DIFF", N_DIFF)
    drawing.box("DIFF", P_DIFF)
    drawing.box("POLY", GATE_POLY)

    # gate to A through licon, li and mcon
    drawing.box("POLY", (1300, 1500, 1600, 1850))
    drawing.box("CONT", (1365, 1590, 1535, 1760))
    drawing.box("LI", (1300, 1550, 1600, 1800))
    drawing.box("MCON", (1365, 1590, 1535, 1760))
    drawing.box("MET1", (1300, 1550, 1600, 1800))
    drawing.label("MET1PIN", "A", 1450, 1675)

    # left of the gate: VSS below, PC above
    drawing.box("CONT", (1100, 900, 1270, 1070))
    drawing.box("LI", (1050, 300, 1320, 1100))
    drawing.box("MCON", (1100, 310, 1270, 470))
    drawing.box("CONT", (1100, 2620, 1270, 2790))
    drawing.box("LI", (1050, 2350, 1320, 2850))
    drawing.box("MCON", (1100, 2380, 1270, 2550))
    drawing.box("MET1", (1050, 2350, 1320, 2600))
    drawing.box("VIA1", (1110, 2400, 1260, 2550))

    # right of the gate: Y on both drains, and on a tap that must not count
    drawing.box("LI", (1650, 900, 1920, 2700))
    drawing.box("CONT", (1700, 950, 1870, 1120))
    drawing.box("CONT", (1700, 2620, 1870, 2790))
    drawing.box("TAP", (1680, 1880, 1890, 2120))
    drawing.box("CONT", (1700, 1915, 1870, 2085))
    drawing.label("LITXT", "Y", 1785, 1800)
    return drawing


def run(tmp_path, drawing):
    gds, ports = drawing.write(tmp_path)
    output = tmp_path / "lef" / f"{CELL}.lef"
    code = lef.cli([str(gds), "--ports", str(ports), "--layermap", str(LAYER_MAP), "-o", str(output)])
    return code, output


def expect_error(tmp_path, drawing, capsys, pattern, gds=None):
    written, ports = drawing.write(tmp_path)
    output = tmp_path / "lef" / f"{CELL}.lef"
    output.parent.mkdir(exist_ok=True)
    output.write_text("old view\n")
    code = lef.cli([str(gds or written), "--ports", str(ports), "--layermap", str(LAYER_MAP), "-o", str(output)])
    message = capsys.readouterr().err
    assert code == 1
    assert message.startswith("chmig lef: "), message
    assert re.search(pattern, message), message
    assert not output.exists()
    assert not list(output.parent.glob("*.tmp"))


def parse(text):
    macro = {"pins": {}, "order": [], "obs": {}, "lines": text.splitlines()}
    section = None
    layer = None
    for line in macro["lines"]:
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro["name"] = words[1]
        elif words[0] == "SIZE":
            macro["size"] = (words[1], words[3])
        elif words[0] == "PIN":
            section = macro["pins"].setdefault(words[1], {"layers": {}})
            macro["order"].append(words[1])
        elif words[0] in ("DIRECTION", "USE") and section is not None:
            section[words[0].lower()] = " ".join(words[1:-1])
        elif words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and section is not None:
            section[words[0]] = words[1]
        elif words[0] == "OBS":
            section = {"layers": macro["obs"]}
        elif words[0] == "LAYER":
            layer = section["layers"].setdefault(words[1], [])
        elif words[0] == "RECT":
            layer.append(tuple(words[1:5]))
    return macro


def nanometres(rect):
    values = []
    for word in rect:
        assert re.fullmatch(r"-?\d+\.\d{3}", word), word
        value = round(float(word) * 1000)
        assert value % 5 == 0, word
        values.append(value)
    return tuple(values)


def region(rects):
    result = db.Region()
    for rect in rects:
        result.insert(db.Box(*rect))
    return result


def same_area(rects, expected):
    return (region(rects) ^ region(expected)).is_empty()


@pytest.fixture
def written(tmp_path):
    code, output = run(tmp_path, draw_slice())
    assert code == 0
    return parse(output.read_text()), output


# macro

def test_macro_header(written):
    macro, output = written
    text = output.read_text()
    assert text.startswith(f"# generated by chmig lef from the layout of {CELL}\nVERSION 5.8 ;\n")
    assert macro["name"] == CELL
    assert "  CLASS BLOCK ;" in macro["lines"]
    assert "  ORIGIN 0.000 0.000 ;" in macro["lines"]
    assert f"  FOREIGN {CELL} 0.000 0.000 ;" in macro["lines"]
    assert "  SYMMETRY X Y ;" in macro["lines"]
    assert macro["size"] == ("5.040", "3.680")
    assert "SITE" not in text
    assert text.rstrip().endswith("END LIBRARY")


def test_pins_follow_port_file(written):
    macro, _ = written
    assert macro["order"] == [port["name"] for port in PORTS]
    for port in PORTS:
        pin = macro["pins"][port["name"]]
        assert (pin["direction"], pin["use"]) == (port["direction"], port["use"])
    assert macro["pins"]["PC"]["use"] == "CLOCK"


def test_l_shaped_pin_on_met1(written):
    macro, _ = written
    pin = macro["pins"]["A"]
    assert list(pin["layers"]) == ["met1"]
    rects = [nanometres(rect) for rect in pin["layers"]["met1"]]
    assert len(rects) == 2
    assert same_area(rects, A_SHAPE)


def test_pins_on_their_own_layer(written):
    macro, _ = written
    pins = macro["pins"]
    assert [nanometres(rect) for rect in pins["PC"]["layers"]["met2"]] == [PC_TRACK]
    assert list(pins["PC"]["layers"]) == ["met2"]
    assert [nanometres(rect) for rect in pins["Y"]["layers"]["li1"]] == [Y_SHAPE]
    assert [nanometres(rect) for rect in pins["VSS"]["layers"]["met1"]] == [VSS_RAIL]
    assert [nanometres(rect) for rect in pins["VDD"]["layers"]["met1"]] == [VDD_RAIL]


def test_obstructions_hold_the_rest(written):
    macro, _ = written
    obs = {layer: [nanometres(rect) for rect in rects] for layer, rects in macro["obs"].items()}
    assert set(obs) == {"li1", "met1"}
    assert same_area(obs["li1"], [LI_OTHER, INNER])
    assert same_area(obs["met1"], [MET1_OTHER])


def test_layers_covered_exactly_once(written):
    macro, _ = written
    drawn = {"li1": [Y_SHAPE, LI_OTHER, INNER],
             "met1": A_SHAPE + [VSS_RAIL, VDD_RAIL, MET1_OTHER],
             "met2": [PC_TRACK]}
    for layer, shapes in drawn.items():
        pieces = [nanometres(rect) for rect in macro["obs"].get(layer, [])]
        for pin in macro["pins"].values():
            pieces += [nanometres(rect) for rect in pin["layers"].get(layer, [])]
        assert same_area(pieces, shapes), layer
        assert sum(region([piece]).area() for piece in pieces) == region(shapes).merged().area(), layer


def test_same_input_same_bytes(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    _, one = run(first, draw_slice())
    _, two = run(second, draw_slice())
    assert one.read_bytes() == two.read_bytes()


def test_split_pin_keeps_only_the_labelled_piece(tmp_path):
    drawing = draw_slice()
    loose = (1000, 1600, 1500, 1800)
    drawing.box("MET1", loose)
    code, output = run(tmp_path, drawing)
    assert code == 0
    macro = parse(output.read_text())
    assert same_area([nanometres(rect) for rect in macro["pins"]["A"]["layers"]["met1"]], A_SHAPE)
    assert same_area([nanometres(rect) for rect in macro["obs"]["met1"]], [MET1_OTHER, loose])


def test_labels_joined_through_a_via(tmp_path):
    drawing = draw_slice()
    far = (1000, 1600, 1500, 1800)
    drawing.box("MET1", far)
    drawing.label("MET1TXT", "A", 1400, 1700)
    drawing.box("MET2", (550, 1650, 1450, 1800))
    drawing.box("VIA1", (560, 1660, 710, 1790))
    drawing.box("VIA1", (1290, 1660, 1440, 1790))
    drawing.label("MET2TXT", "A", 900, 1700)
    code, output = run(tmp_path, drawing)
    assert code == 0
    pin = parse(output.read_text())["pins"]["A"]
    assert list(pin["layers"]) == ["met1", "met2"]
    assert same_area([nanometres(rect) for rect in pin["layers"]["met1"]], A_SHAPE + [far])
    assert same_area([nanometres(rect) for rect in pin["layers"]["met2"]], [(550, 1650, 1450, 1800)])


# antenna areas

@pytest.fixture
def inverter(tmp_path):
    code, output = run(tmp_path, draw_inverter())
    assert code == 0
    return parse(output.read_text()), output


def test_gate_area_of_an_input(inverter):
    macro, _ = inverter
    # two gates of 0.42 x 0.15 um, one on each diffusion: 2 x 0.063 = 0.126 um2
    assert macro["pins"]["A"]["ANTENNAGATEAREA"] == "0.126000"
    assert "ANTENNADIFFAREA" not in macro["pins"]["A"]


def test_diffusion_area_counts_only_its_own_side(inverter):
    macro, _ = inverter
    # right of the gate on each diffusion, 0.45 x 0.42 um twice: 2 x 0.189 = 0.378 um2,
    # without the 0.40 x 0.42 um sides on VSS and PC and without the tap
    assert macro["pins"]["Y"]["ANTENNADIFFAREA"] == "0.378000"
    assert "ANTENNAGATEAREA" not in macro["pins"]["Y"]


def test_clock_pin_has_its_diffusion_area(inverter):
    macro, _ = inverter
    # the pull-up source left of the gate, 0.40 x 0.42 um = 0.168 um2
    assert macro["pins"]["PC"]["ANTENNADIFFAREA"] == "0.168000"
    assert "ANTENNAGATEAREA" not in macro["pins"]["PC"]


def test_supply_pins_have_no_antenna_area(inverter):
    macro, _ = inverter
    for name in ("VDD", "VSS"):
        assert not {"ANTENNAGATEAREA", "ANTENNADIFFAREA"} & set(macro["pins"][name]), name


def test_antenna_lines_sit_between_use_and_port(inverter):
    _, output = inverter
    text = output.read_text()
    block = text.split("  PIN A\n")[1].split("  END A\n")[0].splitlines()
    assert block[:4] == ["    DIRECTION INPUT ;", "    USE SIGNAL ;", "    ANTENNAGATEAREA 0.126000 ;", "    PORT"]
    block = text.split("  PIN Y\n")[1].split("  END Y\n")[0].splitlines()
    assert block[:4] == ["    DIRECTION OUTPUT ;", "    USE SIGNAL ;", "    ANTENNADIFFAREA 0.378000 ;", "    PORT"]


def test_no_devices_no_antenna_lines(written):
    _, output = written
    assert "ANTENNA" not in output.read_text()


def test_command_line(tmp_path):
    gds, ports = draw_slice().write(tmp_path)
    output = tmp_path / "command.lef"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run(
        [sys.executable, "-m", "chmig", "lef", str(gds), "--ports", str(ports),
         "--layermap", str(LAYER_MAP), "-o", str(output)],
        capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode == 0, result.stderr
    assert parse(output.read_text())["name"] == CELL


def test_layer_names_are_the_kit_tech_lef_names():
    techlef = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    assert techlef.is_file(), f"{techlef} is missing"
    routing = re.findall(r"^LAYER (\S+)\s*\n\s*TYPE ROUTING", techlef.read_text(), re.MULTILINE)
    assert [name for name, *_ in lef.METALS] == routing[:4]


# errors

def test_label_without_metal(tmp_path, capsys):
    drawing = draw_slice()
    drawing.label("MET1TXT", "A", 4500, 1000)
    expect_error(tmp_path, drawing, capsys, r"label A on MET1TXT .* no drawn met1")


def test_port_without_label(tmp_path, capsys):
    drawing = draw_slice()
    drawing.ports.insert(1, {"name": "A_N", "direction": "INPUT", "use": "SIGNAL"})
    expect_error(tmp_path, drawing, capsys, r"port A_N has no label")


def test_label_in_a_subcell_is_not_a_port(tmp_path, capsys):
    drawing = draw_slice()
    drawing.ports.insert(1, {"name": "A_N", "direction": "INPUT", "use": "SIGNAL"})
    inner = drawing.layout.cell("inner")
    inner.shapes(drawing.layer("LITXT")).insert(db.Text("A_N", db.Trans(db.Vector(80, 250))))
    expect_error(tmp_path, drawing, capsys, r"port A_N has no label")


def test_label_twice_on_unconnected_shapes(tmp_path, capsys):
    drawing = draw_slice()
    drawing.box("MET1", (1000, 1600, 1500, 1800))
    drawing.label("MET1TXT", "A", 1400, 1700)
    expect_error(tmp_path, drawing, capsys, r"port A is labelled on shapes that are not connected")


def test_two_ports_on_one_shape(tmp_path, capsys):
    drawing = draw_slice()
    drawing.ports.insert(1, {"name": "A_N", "direction": "INPUT", "use": "SIGNAL"})
    drawing.label("MET1TXT", "A_N", 1400, 1100)
    expect_error(tmp_path, drawing, capsys, r"ports A and A_N label the same met1 shape")


def test_missing_gds(tmp_path, capsys):
    expect_error(tmp_path, draw_slice(), capsys, r"no GDS", gds=tmp_path / "absent.gds")


def test_top_cell_differs_from_port_file(tmp_path, capsys):
    drawing = draw_slice()
    drawing.top.name = "buf__relaxed"
    expect_error(tmp_path, drawing, capsys, r"top cell buf__relaxed differs from cell buf__source")


def test_off_grid_vertex(tmp_path, capsys):
    drawing = draw_slice()
    drawing.box("MET1", (3000, 2800, 3172, 3000))
    expect_error(tmp_path, drawing, capsys, r"met1 vertex \(3\.172, [\d.]+\) um is off the 5 nm grid")


def test_missing_boundary(tmp_path, capsys):
    drawing = draw_slice()
    drawing.layout.clear_layer(drawing.layer("BOUND"))
    drawing.boundary = [0, 0, 5500, 3680]
    expect_error(tmp_path, drawing, capsys, rf"{CELL}\.gds: no boundary shape on layer BOUND \(235/4\)")


def test_boundary_differs_from_port_file(tmp_path, capsys):
    drawing = draw_slice()
    drawing.boundary = [0, 0, 5500, 3680]
    expect_error(tmp_path, drawing, capsys, r"boundary \[0, 0, 5040, 3680\] nm differs")


def test_port_file_garbled(tmp_path, capsys):
    drawing = draw_slice()
    gds, ports = drawing.write(tmp_path)
    ports.write_text('{"cell": "buf__source", "ports": [')
    output = tmp_path / "out.lef"
    code = lef.cli([str(gds), "--ports", str(ports), "--layermap", str(LAYER_MAP), "-o", str(output)])
    assert code == 1
    assert capsys.readouterr().err.startswith(f"chmig lef: {ports}: port file is not valid JSON")
    assert not output.exists()


@pytest.mark.parametrize("content, message", [
    (None, r"no layer map"),
    ("{\"LI\": ", r"layer map is not valid JSON"),
    ({key: {"calma": list(value)} for key, value in CALMA.items() if key != "MET2"}, r"layer map has no MET2"),
    ({key: {"calma": list(value)} for key, value in CALMA.items() if key != "DIFF"}, r"layer map has no DIFF"),
    ({key: {"calma": list(value)} for key, value in CALMA.items() if key != "POLY"}, r"layer map has no POLY"),
    ({key: {"calma": list(value)} for key, value in CALMA.items() if key != "TAP"}, r"layer map has no TAP"),
    ({key: {"calma": list(value)} for key, value in CALMA.items() if key != "CONT"}, r"layer map has no CONT"),
    (dict({key: {"calma": list(value)} for key, value in CALMA.items()}, MET1={"calma": [68]}),
     r"entry MET1 has no \[layer, datatype\]"),
])
def test_layer_map_unusable(tmp_path, capsys, content, message):
    gds, ports = draw_slice().write(tmp_path)
    layer_map = tmp_path / "layermap.json"
    if content is not None:
        layer_map.write_text(content if isinstance(content, str) else json.dumps(content))
    output = tmp_path / "out.lef"
    code = lef.cli([str(gds), "--ports", str(ports), "--layermap", str(layer_map), "-o", str(output)])
    assert code != 0
    assert re.search(message, capsys.readouterr().err)
    assert not output.exists()


def test_boundary_away_from_origin(tmp_path, capsys):
    drawing = draw_slice()
    drawing.layout.clear_layer(drawing.layer("BOUND"))
    drawing.box("BOUND", (100, 0, 5140, 3680))
    drawing.boundary = [100, 0, 5140, 3680]
    expect_error(tmp_path, drawing, capsys, r"must start at the origin")


def test_slanted_metal(tmp_path, capsys):
    drawing = draw_slice()
    points = [db.Point(3500, 2800), db.Point(3700, 2800), db.Point(3900, 3000), db.Point(3500, 3000)]
    drawing.top.shapes(drawing.layer("MET1")).insert(db.Polygon(points))
    expect_error(tmp_path, drawing, capsys, r"met1 shape near .* is not Manhattan")


def test_port_file_entry_refused(tmp_path, capsys):
    drawing = draw_slice()
    drawing.ports[1]["direction"] = "OUT"
    expect_error(tmp_path, drawing, capsys, r"port Y has unknown direction OUT")

import importlib.util
import json
import os
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT, TECHFILE
from chmig.checks import pins
from chmig.geometry import generator
from chmig.rules.reader import cli as read_rules
from chmig.rules.table import RuleTable

CASES = ROOT / "tests" / "cases" / "pins"
GRID = CASES / "grid.toml"
SOURCE = ROOT / "templates" / "source.toml"
SLICES = ("buf", "pfal_and2")

# the bare slice of grid.toml, in nm
WIDTH, HEIGHT = 2760, 4140
PC_OFFSET, PC_WIDTH = 1160, 300
TRACKS = [230 + 460 * k for k in range(6)]
RAIL = 480

LANDING = re.compile(r"^(\S+): via1 at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\) um on met2 track (-?\d+)", re.M)


@pytest.fixture(scope="module")
def rules_path(tmp_path_factory):
    if not TECHFILE.is_file():
        pytest.fail(f"installed tech file {TECHFILE} is missing")
    out = tmp_path_factory.mktemp("rules")
    assert read_rules(["--tech", str(TECHFILE), "-o", str(out)]) == 0
    return out / "min_sc.json"


@pytest.fixture(scope="module")
def table(rules_path):
    return RuleTable.load(rules_path)


@pytest.fixture(scope="module")
def sizes(table):
    border = table.contact("via1").border
    return {
        "via1": table.rule("via.1a", "via1"),
        "m1_pad": (border, table.rule("via.5a", "via1", "m1")),
        "m2_pad": (border, table.rule("met2.5", "via1", "m2")),
        "mcon": table.rule("mcon.1", "mcon"),
        "m1_space": table.rule("met1.2", "m1", "m1"),
        "m2_space": table.rule("met2.2", "m2", "m2"),
    }


class Layout:
    def __init__(self, table, pc_offset=PC_OFFSET):
        self.table = table
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("pins")
        self.signals = []

        self.box("BOUND", 0, 0, WIDTH, HEIGHT)
        self.box("MET2", pc_offset - PC_WIDTH // 2, 0, pc_offset + PC_WIDTH // 2, HEIGHT)
        self.label("MET2TXT", "PC", pc_offset, HEIGHT // 2)
        for net, y0, y1 in (("VSS", 0, RAIL), ("VDD", HEIGHT - RAIL, HEIGHT)):
            self.box("MET1", 0, y0, WIDTH, y1)
            self.label("MET1TXT", net, WIDTH // 2, (y0 + y1) // 2)

    def box(self, key, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*self.table.layer(key))).insert(kdb.Box(x0, y0, x1, y1))

    def label(self, key, text, x, y):
        self.top.shapes(self.layout.layer(*self.table.layer(key))).insert(kdb.Text(text, kdb.Trans(x, y)))

    def pin(self, name, metal, x0, y0, x1, y1, direction="INPUT"):
        self.box(metal, x0, y0, x1, y1)
        self.label(metal + "TXT", name, (x0 + x1) // 2, (y0 + y1) // 2)
        self.signals.append({"name": name, "direction": direction, "use": "SIGNAL"})

    def write(self, folder):
        gds = folder / "pins.gds"
        self.layout.write(str(gds))
        ports = gds.with_suffix(".json")
        fixed = [{"name": "PC", "direction": "INPUT", "use": "CLOCK"},
                 {"name": "VDD", "direction": "INOUT", "use": "POWER"},
                 {"name": "VSS", "direction": "INOUT", "use": "GROUND"}]
        ports.write_text(json.dumps({"cell": "pins", "template": "pins", "rule_set": "min_sc",
                                     "boundary_nm": [0, 0, WIDTH, HEIGHT], "ports": self.signals + fixed}))
        return gds, ports


def grid_template(folder, pc_offset=PC_OFFSET, track_offset=TRACKS[0]):
    text = GRID.read_text().replace("offset_um = 1.16", f"offset_um = {pc_offset / 1000}")
    text = text.replace("met2_offset_um = 0.23", f"met2_offset_um = {track_offset / 1000}")
    path = folder / "grid.toml"
    path.write_text(text)
    return path


def rules_with(rules_path, folder, values):
    data = json.loads(rules_path.read_text())
    for rule in data["rules"]:
        if rule["name"] in values:
            rule["value"] = values[rule["name"]]
    path = folder / "min_sc.json"
    path.write_text(json.dumps(data))
    return path


def check(capsys, gds, ports, rules_path, template=GRID):
    code = pins.cli([str(gds), "--ports", str(ports), "--template", str(template), "--rules", str(rules_path)])
    out, err = capsys.readouterr()
    return code, out, err


def landings(out):
    return {name: (float(x), float(y), int(track)) for name, x, y, track in LANDING.findall(out)}


def half(size):
    return size // 2


# met1 pad against another met1 shape

@pytest.mark.parametrize("gap, expected", [(0, 0), (-5, 1)], ids=["at_met1.2", "5nm_close"])
@pytest.mark.parametrize("side", ["right", "above"])
@pytest.mark.parametrize("metal", ["MET1", "LI"])
def test_met1_pad_keeps_spacing(table, sizes, rules_path, tmp_path, capsys, metal, side, gap, expected):
    x = TRACKS[3]
    narrow = half(sizes["via1"]) + sizes["m1_pad"][0]
    drawing = Layout(table)
    if side == "right":
        # a tall pin, so only the pad's sides can come near the blocker
        drawing.pin("A", metal, x - narrow, 1500, x + narrow, 2500)
        edge = x + narrow + sizes["m1_space"] + gap
        drawing.box("MET1", edge, 1000, edge + 200, 3000)
    else:
        # the cut fits at one height only, so the pad cannot slide away from the blocker
        cut = sizes["via1"] if metal == "MET1" else sizes["mcon"]
        y = 2000
        drawing.pin("A", metal, x - 300, y - half(cut), x + 300, y + half(cut))
        edge = y + narrow + sizes["m1_space"] + gap
        drawing.box("MET1", x - 500, edge, x + 500, edge + 200)

    code, out, err = check(capsys, *drawing.write(tmp_path), rules_path)
    assert code == expected, err
    if expected == 0:
        assert landings(out)["A"][2] == 3
    else:
        assert re.search(r"\bA: .*met1\.2", err), err
        assert "A: via1" not in out


# cut on the pin's metal

@pytest.mark.parametrize("short, expected", [(0, 0), (5, 1)], ids=["on_edge", "5nm_short"])
@pytest.mark.parametrize("edge", ["left", "right"])
@pytest.mark.parametrize("metal, cut", [("MET1", "via1"), ("LI", "mcon")])
def test_cut_lies_on_the_pin(table, sizes, rules_path, tmp_path, capsys, metal, cut, edge, short, expected):
    x = TRACKS[3]
    inner = half(sizes[cut])
    left, right = (x - inner + short, x + 200) if edge == "left" else (x - 200, x + inner - short)
    drawing = Layout(table)
    drawing.pin("A", metal, left, 1500, right, 2500)

    code, out, err = check(capsys, *drawing.write(tmp_path), rules_path)
    assert code == expected, err
    if expected == 0:
        assert landings(out)["A"][:1] == (x / 1000,)
    else:
        assert re.search(rf"\bA: .*{cut} cut", err), err


# the power-clock track

@pytest.mark.parametrize("overlap, expected", [(0, 0), (5, 1)], ids=["beside", "5nm_under"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_pin_under_the_power_clock_is_refused(table, rules_path, tmp_path, capsys, side, overlap, expected):
    pc_left, pc_right = PC_OFFSET - PC_WIDTH // 2, PC_OFFSET + PC_WIDTH // 2
    drawing = Layout(table)
    if side == "left":
        drawing.pin("Y", "MET1", TRACKS[1] - 130, 1500, pc_left + overlap, 2500, "OUTPUT")
    else:
        drawing.pin("Y", "MET1", pc_right - overlap, 1500, TRACKS[3] + 130, 2500, "OUTPUT")

    code, out, err = check(capsys, *drawing.write(tmp_path), rules_path)
    assert code == expected, err
    if expected == 0:
        assert "Y" in landings(out)
    else:
        assert re.search(r"\bY: met1 lies under the PC track", err), err


@pytest.mark.parametrize("gap, expected", [(0, 0), (-5, 1)], ids=["at_met2.2", "5nm_close"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_met2_pad_keeps_spacing_from_the_power_clock(table, sizes, rules_path, tmp_path, capsys, side, gap, expected):
    x = TRACKS[3]
    reach = half(sizes["via1"]) + sizes["m2_pad"][0] + sizes["m2_space"] + gap + PC_WIDTH // 2
    pc_offset = x - reach if side == "left" else x + reach
    drawing = Layout(table, pc_offset)
    drawing.pin("A", "MET1", x - 75, 1500, x + 75, 2500)

    code, out, err = check(capsys, *drawing.write(tmp_path), rules_path, grid_template(tmp_path, pc_offset))
    assert code == expected, err
    if expected == 0:
        assert landings(out)["A"][2] == 3
    else:
        assert re.search(r"\bA: .*met2\.2", err), err


@pytest.mark.parametrize("joined, expected", [(True, 0), (False, 1)], ids=["own_net", "other_net"])
def test_li1_pin_pad_may_touch_its_own_met1(table, rules_path, tmp_path, capsys, joined, expected):
    x = TRACKS[3]
    drawing = Layout(table)
    drawing.pin("A", "LI", x - 130, 1500, x + 400, 2500)
    drawing.box("MET1", x + 200, 1000, x + 400, 3000)
    if joined:
        drawing.box("MCON", x + 215, 1915, x + 385, 2085)

    code, out, err = check(capsys, *drawing.write(tmp_path), rules_path)
    assert code == expected, err


# a pin over two tracks

@pytest.mark.parametrize("blocked, free", [(3, "4"), (4, "3"), (None, "3, 4")])
def test_either_track_of_a_wide_pin(table, rules_path, tmp_path, capsys, blocked, free):
    drawing = Layout(table)
    drawing.pin("Y", "MET1", TRACKS[3] - 130, 1500, TRACKS[4] + 130, 2500, "OUTPUT")
    if blocked is not None:
        drawing.box("MET2", TRACKS[blocked] - 70, 0, TRACKS[blocked] + 70, HEIGHT)

    code, out, err = check(capsys, *drawing.write(tmp_path), rules_path)
    assert code == 0, err
    assert landings(out)["Y"][2] == int(free[0])
    assert f"sites on track {free})" in out


# pads against the slice boundary

@pytest.mark.parametrize("gap, expected", [(0, 0), (-5, 1)], ids=["at_half_spacing", "5nm_close"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_pads_keep_half_spacing_from_the_boundary(table, sizes, rules_path, tmp_path, capsys, side, gap, expected):
    inset = half(sizes["via1"]) + sizes["m1_pad"][0] + half(sizes["m1_space"]) + gap
    if side == "left":
        x, track_offset = inset, inset
    else:
        x = WIDTH - inset
        track_offset = x - 460 * ((x - 1) // 460)
    drawing = Layout(table)
    pin_left, pin_right = (0, x + 75) if side == "left" else (x - 75, WIDTH)
    drawing.pin("A", "MET1", pin_left, 1500, pin_right, 2500)

    template = grid_template(tmp_path, track_offset=track_offset)
    code, out, err = check(capsys, *drawing.write(tmp_path), rules_path, template)
    assert code == expected, err
    if expected == 0:
        assert landings(out)["A"][0] == x / 1000
    else:
        assert re.search(r"\bA: .*from the boundary", err), err


# rule values off the grid and an mcon pad wider than the via1 pad

@pytest.mark.parametrize("offset, expected", [(5, 0), (0, 1)], ids=["snapped_up", "below"])
def test_spacing_off_the_grid_is_snapped_up(table, sizes, rules_path, tmp_path, capsys, offset, expected):
    space = sizes["m1_space"] + 2
    rules = rules_with(rules_path, tmp_path, {"met1.2": space})
    x = TRACKS[3]
    narrow = half(sizes["via1"]) + sizes["m1_pad"][0]
    drawing = Layout(table)
    drawing.pin("A", "MET1", x - narrow, 1500, x + narrow, 2500)
    edge = x + narrow + sizes["m1_space"] + offset
    drawing.box("MET1", edge, 1000, edge + 200, 3000)

    code, out, err = check(capsys, *drawing.write(tmp_path), rules)
    assert code == expected, err


@pytest.mark.parametrize("gap, expected", [(0, 0), (-5, 1)], ids=["at_met1.2", "5nm_close"])
def test_wide_mcon_pad_keeps_spacing(table, sizes, rules_path, tmp_path, capsys, gap, expected):
    enclosure = 60
    rules = rules_with(rules_path, tmp_path, {"met1.4": enclosure, "met1.5": enclosure})
    x = TRACKS[3]
    mcon_pad = half(sizes["mcon"]) + enclosure
    assert mcon_pad > half(sizes["via1"]) + sizes["m1_pad"][0]
    drawing = Layout(table)
    drawing.pin("A", "LI", x - half(sizes["mcon"]), 1500, x + half(sizes["mcon"]), 2500)
    edge = x + mcon_pad + sizes["m1_space"] + gap
    drawing.box("MET1", edge, 1000, edge + 200, 3000)

    code, out, err = check(capsys, *drawing.write(tmp_path), rules)
    assert code == expected, err


def test_every_signal_pin_is_reported(table, rules_path, tmp_path, capsys):
    drawing = Layout(table)
    drawing.pin("A", "LI", TRACKS[1] - 85, 1500, TRACKS[1] + 85, 2500)
    drawing.pin("B", "LI", TRACKS[4] - 85, 1500, TRACKS[4] + 80, 2500)
    drawing.pin("Y", "MET1", TRACKS[3] - 75, 1500, TRACKS[3] + 75, 2500, "OUTPUT")
    drawing.pin("Z", "MET1", PC_OFFSET - 75, 1500, PC_OFFSET + 75, 2500, "OUTPUT")

    code, out, err = check(capsys, *drawing.write(tmp_path), rules_path)
    assert code == 1
    assert sorted(landings(out)) == ["A", "Y"]
    assert re.search(r"\bB: .*mcon cut", err) and re.search(r"\bZ: met1 lies under the PC track", err), err
    assert "no via1 landing for B, Z" in err
    assert "A: via1" not in err and "B: via1" not in out


# unusable inputs

def garble(tmp_path, gds, ports, rules_path, case):
    """Return the command line for one broken input and the text its message must hold."""
    files = {"gds": gds, "ports": ports, "template": GRID, "rules": rules_path}
    expected = None
    if case == "gds_garbled":
        files["gds"] = tmp_path / "garbled.gds"
        files["gds"].write_text("not a layout\n")
    elif case == "ports_garbled":
        files["ports"] = tmp_path / "garbled.json"
        files["ports"].write_text(ports.read_text()[:40])
    elif case == "port_entry":
        data = json.loads(ports.read_text())
        data["ports"][0]["direction"] = "OUT"
        ports.write_text(json.dumps(data))
        expected = "port A has unknown direction OUT"
    elif case == "port_without_label":
        data = json.loads(ports.read_text())
        data["ports"].insert(0, {"name": "B", "direction": "INPUT", "use": "SIGNAL"})
        ports.write_text(json.dumps(data))
        expected = "port B has no label"
    elif case == "no_signal_ports":
        data = json.loads(ports.read_text())
        data["ports"] = [port for port in data["ports"] if port["use"] != "SIGNAL"]
        ports.write_text(json.dumps(data))
        expected = "no signal ports"
    elif case == "template_missing":
        files["template"] = tmp_path / "absent.toml"
    elif case in ("no_routing", "off_grid_routing", "garbled"):
        files["template"] = CASES / f"{case}.toml"
        expected = {"no_routing": "[routing]", "off_grid_routing": "0.232", "garbled": "garbled.toml"}[case]
    elif case == "pc_elsewhere":
        files["template"] = grid_template(tmp_path, PC_OFFSET + 460)
        expected = "PC track"
    elif case == "rules_missing":
        files["rules"] = tmp_path / "absent.json"
    elif case == "rules_garbled":
        files["rules"] = tmp_path / "garbled.json"
        files["rules"].write_text(rules_path.read_text()[:2000])
    argv = [str(files["gds"]), "--ports", str(files["ports"]),
            "--template", str(files["template"]), "--rules", str(files["rules"])]
    return argv, expected or next(path.name for path in files.values() if path.name.startswith(("absent", "garbled")))


@pytest.mark.parametrize("case", [
    "gds_garbled", "ports_garbled", "port_entry", "port_without_label", "no_signal_ports",
    "template_missing", "no_routing", "off_grid_routing", "garbled", "pc_elsewhere", "rules_missing",
    "rules_garbled",
])
def test_unusable_input_fails(table, rules_path, tmp_path, capsys, case):
    drawing = Layout(table)
    drawing.pin("A", "MET1", TRACKS[3] - 75, 1500, TRACKS[3] + 75, 2500)
    argv, expected = garble(tmp_path, *drawing.write(tmp_path), rules_path, case)

    code = pins.cli(argv)
    out, err = capsys.readouterr()
    assert code == 2
    assert err.startswith("chmig pins: "), err
    assert expected in err, err
    assert landings(out) == {}


def test_label_without_metal_fails(table, rules_path, tmp_path, capsys):
    drawing = Layout(table)
    drawing.pin("A", "MET1", TRACKS[3] - 75, 1500, TRACKS[3] + 75, 2500)
    drawing.label("LITXT", "A", TRACKS[1], 2000)

    code, out, err = check(capsys, *drawing.write(tmp_path), rules_path)
    assert code == 2
    assert "label A on LITXT" in err and "no drawn li1" in err, err


# slices of the source template

def draw_slice(name, rules_path, folder):
    gds = folder / f"{name}__source.gds"
    spec = importlib.util.spec_from_file_location(f"slice_{name}", ROOT / "slices" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    argv = ["--template", str(SOURCE), "--rules", str(rules_path), "-o", str(gds)]
    assert generator.run(module.draw, argv) == 0
    return gds, gds.with_suffix(".json")


@pytest.mark.parametrize("name", SLICES)
def test_slice_pins_have_landings(rules_path, tmp_path, capsys, name):
    gds, ports = draw_slice(name, rules_path, tmp_path)
    signals = [port["name"] for port in json.loads(ports.read_text())["ports"] if port["use"] == "SIGNAL"]

    code, out, err = check(capsys, gds, ports, rules_path, SOURCE)
    assert code == 0, err
    assert sorted(landings(out)) == sorted(signals)


def test_slice_output_moved_under_the_power_clock(table, rules_path, tmp_path, capsys):
    gds, ports = draw_slice("buf", rules_path, tmp_path)
    outputs = [port["name"] for port in json.loads(ports.read_text())["ports"] if port["direction"] == "OUTPUT"]
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    texts = {shape.text_string: shape.text_pos
             for shape in top.shapes(layout.layer(*table.layer("MET1TXT"))).each(kdb.Shapes.STexts)}
    name = outputs[0]
    point = texts[name]

    # a met1 arm from the pin's label to the middle of the track
    x_pc = pins.load_template(SOURCE).pc_offset
    x0, x1 = sorted((point.x, x_pc))
    top.shapes(layout.layer(*table.layer("MET1"))).insert(kdb.Box(x0, point.y - 100, x1, point.y + 100))
    moved = tmp_path / "moved" / gds.name
    moved.parent.mkdir()
    layout.write(str(moved))
    moved.with_suffix(".json").write_text(ports.read_text())

    code, out, err = check(capsys, moved, moved.with_suffix(".json"), rules_path, SOURCE)
    assert code == 1
    assert re.search(rf"\b{name}: met1 lies under the PC track", err), err
    assert name not in landings(out)


def test_command_line(table, rules_path, tmp_path):
    drawing = Layout(table)
    drawing.pin("A", "MET1", TRACKS[3] - 75, 1500, TRACKS[3] + 75, 2500)
    gds, ports = drawing.write(tmp_path)
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run(
        [sys.executable, "-m", "chmig", "pins", str(gds), "--ports", str(ports),
         "--template", str(GRID), "--rules", str(rules_path)],
        capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "A: via1 at (1.610, 1.575) um on met2 track 3 (171 sites on track 3)\n"

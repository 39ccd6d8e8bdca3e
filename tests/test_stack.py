import importlib.util
import json
from pathlib import Path

import klayout.db as db
import pytest

from chmig.geometry.draw import DrawError, load_template
from chmig.rules.reader import cli as read_rules
from chmig.rules.table import RuleTable
from chmig.writers import lef, stack
from conftest import ROOT, TECHFILE


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("stack")
    assert read_rules(["--tech", str(TECHFILE), "-o", str(out / "rules")]) == 0
    table = RuleTable.load(out / "rules" / "min_sc.json")
    template = load_template(ROOT / "templates" / "source.toml")
    for name in ("buf", "pfal_and2"):
        spec = importlib.util.spec_from_file_location(name, ROOT / "slices" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        module.draw(table, template).write(out / "gds" / f"{name}__source.gds")
    layer_map = json.loads((out / "rules" / "layermap.json").read_text())
    return out, template, layer_map


def texts(layout, cell, layer_map, key):
    index = layout.find_layer(db.LayerInfo(*layer_map[key]["calma"]))
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def test_tile_mirrors_odd_bits_and_renames_labels(built, tmp_path):
    out, template, layer_map = built
    gds = tmp_path / "mixed__source.gds"
    assert stack.tile(template, "mixed", out / "gds", layer_map, gds) == "mixed__source"

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    height = round(template["pitch_um"] * 1000)
    assert top.bbox().height() == 4 * height

    # odd bits are mirrored, so bit 1 starts with its VDD rail where bit 0 ends
    transforms = sorted((inst.trans.disp.y, inst.trans.is_mirror()) for inst in top.each_inst())
    assert transforms == sorted([(0, False), (2 * height, True), (2 * height, False), (4 * height, True)])

    names = {text.string for text in texts(layout, top, layer_map, "MET1TXT")}
    names |= {text.string for text in texts(layout, top, layer_map, "LITXT")}
    assert {"Y0", "Y_N0", "Y1", "Y3", "VDD", "VSS"} <= names
    assert {"A0", "B0", "A_N1", "B_N2", "A3"} <= names
    assert not {"A", "Y", "B1", "B3"} & names
    assert [text.string for text in texts(layout, top, layer_map, "MET2TXT")] == ["PC"] * 4

    ports = json.loads(gds.with_suffix(".json").read_text())
    assert [port["name"] for port in ports["ports"]][-3:] == ["PC", "VDD", "VSS"]
    assert ports["joined"] == ["VDD", "VSS"]


def test_joined_rails_become_separate_lef_ports(built, tmp_path):
    out, template, layer_map = built
    gds = tmp_path / "mixed__source.gds"
    stack.tile(template, "mixed", out / "gds", layer_map, gds)
    layer_map_path = out / "rules" / "layermap.json"

    text = (tmp_path / "mixed.lef")
    lef.write_lef(gds, gds.with_suffix(".json"), layer_map_path, text)
    body = text.read_text()
    vdd = body.split("PIN VDD")[1].split("END VDD")[0]
    vss = body.split("PIN VSS")[1].split("END VSS")[0]
    assert vdd.count("PORT") == 2 and vss.count("PORT") == 3
    assert body.split("PIN PC")[1].split("END PC")[0].count("PORT") == 1

    # without the joined list the same pieces are an error
    ports = json.loads(gds.with_suffix(".json").read_text())
    ports["joined"] = ["VSS"]
    strict = tmp_path / "strict.json"
    strict.write_text(json.dumps(ports))
    with pytest.raises(lef.LefError, match="VDD is labelled on shapes that are not connected"):
        lef.write_lef(gds, strict, layer_map_path, tmp_path / "strict.lef")
    assert not (tmp_path / "strict.lef").exists()


def test_netlist_comes_from_slice_netlists(built, tmp_path):
    _, template, _ = built
    schematic = tmp_path / "schematic"
    schematic.mkdir()
    for name, ports in (("buf", "A A_N Y Y_N PC VDD VSS"), ("pfal_and2", "A A_N B B_N Y Y_N PC VDD VSS")):
        (schematic / f"{name}__source.spice").write_text(f".subckt {name}__source {ports}\n.ends\n")
    path = tmp_path / "mixed__source.spice"
    stack.netlist(template, "mixed", schematic, path)
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.startswith(".subckt mixed__source")]
    assert header == [".subckt mixed__source A0 A_N0 B0 B_N0 Y0 Y_N0 A1 A_N1 Y1 Y_N1 "
                      "A2 A_N2 B2 B_N2 Y2 Y_N2 A3 A_N3 Y3 Y_N3 PC VDD VSS"]
    assert "xbit1 A1 A_N1 Y1 Y_N1 PC VDD VSS buf__source" in lines
    assert sum(line.startswith(".subckt buf__source") for line in lines) == 1


def test_netlist_without_its_subckt_fails(built, tmp_path):
    _, template, _ = built
    (tmp_path / "buf__source.spice").write_text(".subckt other A Y\n.ends\n")
    (tmp_path / "pfal_and2__source.spice").write_text(".subckt pfal_and2__source A\n.ends\n")
    with pytest.raises(DrawError, match="no .subckt buf__source"):
        stack.netlist(template, "mixed", tmp_path, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_unknown_stack_missing_slice_and_pitch_mismatch_fail(built, tmp_path):
    out, template, layer_map = built
    with pytest.raises(DrawError, match="no stack 'nostack'"):
        stack.tile(template, "nostack", out / "gds", layer_map, tmp_path / "x.gds")

    with pytest.raises(DrawError, match="no port file"):
        stack.tile(template, "mixed", tmp_path, layer_map, tmp_path / "x.gds")

    # a slice one grid step taller than the others
    gds_dir = tmp_path / "gds"
    gds_dir.mkdir()
    for name in ("buf__source", "pfal_and2__source"):
        for suffix in (".gds", ".json"):
            (gds_dir / f"{name}{suffix}").write_bytes((out / "gds" / f"{name}{suffix}").read_bytes())
    ports = json.loads((gds_dir / "buf__source.json").read_text())
    ports["boundary_nm"][3] += 5
    (gds_dir / "buf__source.json").write_text(json.dumps(ports))
    with pytest.raises(DrawError, match="stack pitch"):
        stack.tile(template, "mixed", gds_dir, layer_map, tmp_path / "x.gds")
    assert not (tmp_path / "x.gds").exists()


def test_cli_reports_a_failure(tmp_path):
    code = stack.cli(["layout", "--template", str(ROOT / "templates" / "source.toml"), "--stack", "nostack",
                      "--gds-dir", str(tmp_path), "--layermap", str(tmp_path / "none.json"), "-o", str(tmp_path / "x.gds")])
    assert code == 1

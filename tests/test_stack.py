import copy
import importlib.util
import json
from collections import Counter

import klayout.db as db
import pytest

from chmig.geometry.draw import DrawError, load_template
from chmig.rules.reader import cli as read_rules
from chmig.rules.table import RuleTable
from chmig.writers import lef, stack
from conftest import ROOT, TECHFILE

SLICES = ["buf", "pfal_and2"]
SCHEMATIC_PINS = {"buf": "A A_N Y Y_N PC VDD VSS", "pfal_and2": "A A_N B B_N Y Y_N PC VDD VSS"}

# layers whose full-width bands every bit must carry across the stack
BAND_LAYERS = ("NWELL", "NSDM", "PSDM", "MET1", "LI")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("stack")
    assert read_rules(["--tech", str(TECHFILE), "-o", str(out / "rules")]) == 0
    table = RuleTable.load(out / "rules" / "min_sc.json")
    template = load_template(ROOT / "templates" / "source.toml")
    for name in SLICES:
        spec = importlib.util.spec_from_file_location(name, ROOT / "slices" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        module.draw(table, template).write(out / "gds" / f"{name}__source.gds")
    layer_map = json.loads((out / "rules" / "layermap.json").read_text())
    return out, template, table, layer_map


@pytest.fixture(scope="module")
def arrayed(built, tmp_path_factory):
    out, template, table, layer_map = built
    gds = tmp_path_factory.mktemp("array") / "abut__source.gds"
    assert stack.array(template, table, SLICES, out / "gds", layer_map, gds) == "abut__source"
    return gds


def schematics(folder):
    folder.mkdir(exist_ok=True)
    for name, pins in SCHEMATIC_PINS.items():
        (folder / f"{name}__source.spice").write_text(f".subckt {name}__source {pins}\n.ends\n")
    return folder


def texts(layout, cell, layer_map, key):
    index = layout.find_layer(db.LayerInfo(*layer_map[key]["calma"]))
    if index is None:
        return []
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def flat(layout, cell, layer_map, key):
    index = layout.find_layer(db.LayerInfo(*layer_map[key]["calma"]))
    return db.Region(cell.begin_shapes_rec(index)).merged()


def slice_boxes(out, layer_map, name, key):
    layout, top = read_gds(out / "gds" / f"{name}__source.gds")
    index = layout.find_layer(db.LayerInfo(*layer_map[key]["calma"]))
    width = json.loads((out / "gds" / f"{name}__source.json").read_text())["boundary_nm"][2]
    return width, [shape.bbox() for shape in top.shapes(index).each() if shape.is_box()]


def placed(box, bit, height, x0, width, mirrored):
    """A box of a bit's own frame where the column puts it: odd bits mirrored in y, a mirrored column in x."""
    if bit % 2:
        y0, y1 = (bit + 1) * height - box.top, (bit + 1) * height - box.bottom
    else:
        y0, y1 = bit * height + box.bottom, bit * height + box.top
    if mirrored:
        return db.Box(x0 + width - box.right, y0, x0 + width - box.left, y1)
    return db.Box(x0 + box.left, y0, x0 + box.right, y1)


def check_column(out, layer_map, layout, top, slices, x0, width, mirrored, height):
    """Every band that runs across a slice runs across the whole column in that bit, taps broken only at the joint."""
    regions = {key: flat(layout, top, layer_map, key) for key in BAND_LAYERS + ("TAP",)}
    for bit, name in enumerate(slices):
        for key in BAND_LAYERS:
            slice_width, boxes = slice_boxes(out, layer_map, name, key)
            bands = [box for box in boxes if box.left == 0 and box.right == slice_width]
            assert bands, (name, key)
            for band in bands:
                wide = placed(db.Box(0, band.bottom, width, band.top), bit, height, x0, width, mirrored)
                missing = db.Region(wide) - regions[key]
                assert missing.is_empty(), (bit, name, key, mirrored, missing.bbox())

        slice_width, boxes = slice_boxes(out, layer_map, name, "TAP")
        rows = [box for box in boxes if box.width() > slice_width // 2]
        assert len(rows) == 2
        for row in rows:
            right_inset = slice_width - row.right
            wide = placed(db.Box(row.left, row.bottom, width - right_inset, row.top), bit, height, x0, width, mirrored)
            joint = placed(db.Box(slice_width - right_inset, row.bottom, slice_width + row.left, row.top),
                           bit, height, x0, width, mirrored)
            missing = db.Region(wide) - regions["TAP"]
            if slice_width == width:
                assert missing.is_empty()
            else:
                assert (missing - db.Region(joint)).is_empty(), (bit, name, mirrored, missing.bbox())


def slice_instances(layout, top):
    return [inst for inst in top.each_inst() if not layout.cell(inst.cell_index).name.startswith("filler_")]


def filler_instances(layout, top):
    return [inst for inst in top.each_inst() if layout.cell(inst.cell_index).name.startswith("filler_")]


def stale(path):
    path.write_text("old")
    path.with_suffix(".json").write_text("old")


def gone(path):
    return not path.exists() and not path.with_suffix(".json").exists() and not list(path.parent.glob("*.part*"))


# tile

def test_tile_mirrors_odd_bits_and_renames_labels(built, tmp_path):
    out, template, table, layer_map = built
    gds = tmp_path / "mixed__source.gds"
    assert stack.tile(template, table, "mixed", out / "gds", layer_map, gds) == "mixed__source"

    layout, top = read_gds(gds)
    height = round(template["pitch_um"] * 1000)
    assert top.bbox().height() == 4 * height

    # odd bits are mirrored, so bit 1 starts with its VDD rail where bit 0 ends
    transforms = sorted((inst.trans.disp.y, inst.trans.is_mirror()) for inst in slice_instances(layout, top))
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
    assert ports["rule_set"] == "min_sc"


def test_every_bit_fills_the_stack_width(built, tmp_path):
    out, template, table, layer_map = built
    gds = tmp_path / "mixed__source.gds"
    stack.tile(template, table, "mixed", out / "gds", layer_map, gds)
    layout, top = read_gds(gds)
    height = round(template["pitch_um"] * 1000)
    widths = {name: slice_boxes(out, layer_map, name, "BOUND")[0] for name in SLICES}
    assert widths["buf"] < widths["pfal_and2"]

    # the boundary is the full rectangle, and the port file says so
    width = widths["pfal_and2"]
    boundary = flat(layout, top, layer_map, "BOUND")
    assert boundary.count() == 1 and boundary[0].is_box() and boundary.bbox() == db.Box(0, 0, width, 4 * height)
    assert json.loads(gds.with_suffix(".json").read_text())["boundary_nm"] == [0, 0, width, 4 * height]

    check_column(out, layer_map, layout, top, template["stacks"]["mixed"], 0, width, False, height)

    # the filler's taps are contacted
    contacts = flat(layout, top, layer_map, "CONT")
    filler_taps = flat(layout, top, layer_map, "TAP") & db.Region(db.Box(widths["buf"], 0, width, 4 * height))
    assert not (contacts & filler_taps).is_empty()


def test_filler_lies_beside_the_narrow_bit_in_a_mirrored_bit(built, tmp_path):
    out, template, table, layer_map = built
    gds = tmp_path / "mixed__source.gds"
    stack.tile(template, table, "mixed", out / "gds", layer_map, gds)
    layout, top = read_gds(gds)
    height = round(template["pitch_um"] * 1000)
    narrow = slice_boxes(out, layer_map, "buf", "BOUND")[0]
    width = slice_boxes(out, layer_map, "pfal_and2", "BOUND")[0]

    # bits 1 and 3 are buf; the filler turns over in y with them, so its VDD rail meets the rail of bit 0 or 2
    fillers = sorted(filler_instances(layout, top), key=lambda inst: inst.trans.disp.y)
    assert [inst.bbox() for inst in fillers] == [db.Box(narrow, height, width, 2 * height),
                                                db.Box(narrow, 3 * height, width, 4 * height)]
    assert all(inst.trans.is_mirror() and inst.trans.disp.x == narrow for inst in fillers)
    above = db.Region(db.Box(narrow, height, width, height + 10))
    assert (above - flat(layout, top, layer_map, "NWELL")).is_empty()


def test_joined_rails_become_separate_lef_ports(built, tmp_path):
    out, template, table, layer_map = built
    gds = tmp_path / "mixed__source.gds"
    stack.tile(template, table, "mixed", out / "gds", layer_map, gds)
    layer_map_path = out / "rules" / "layermap.json"

    text = (tmp_path / "mixed.lef")
    lef.write_lef(gds, gds.with_suffix(".json"), layer_map_path, text)
    body = text.read_text()
    vdd = body.split("PIN VDD")[1].split("END VDD")[0]
    vss = body.split("PIN VSS")[1].split("END VSS")[0]
    assert vdd.count("PORT") == 2 and vss.count("PORT") == 3
    assert body.split("PIN PC")[1].split("END PC")[0].count("PORT") == 1

    # the filled rails run across the stack
    width = json.loads(gds.with_suffix(".json").read_text())["boundary_nm"][2]
    assert f"RECT 0.000 0.000 {width / 1000:.3f} " in vss

    # without the joined list the same pieces are an error
    ports = json.loads(gds.with_suffix(".json").read_text())
    ports["joined"] = ["VSS"]
    strict = tmp_path / "strict.json"
    strict.write_text(json.dumps(ports))
    with pytest.raises(lef.LefError, match="VDD is labelled on shapes that are not connected"):
        lef.write_lef(gds, strict, layer_map_path, tmp_path / "strict.lef")
    assert not (tmp_path / "strict.lef").exists()


def test_netlist_comes_from_slice_netlists(built, tmp_path):
    _, template, _, _ = built
    schematic = schematics(tmp_path / "schematic")
    path = tmp_path / "mixed__source.spice"
    stack.netlist(template, "mixed", schematic, path)
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.startswith(".subckt mixed__source")]
    assert header == [".subckt mixed__source A0 A_N0 B0 B_N0 Y0 Y_N0 A1 A_N1 Y1 Y_N1 "
                      "A2 A_N2 B2 B_N2 Y2 Y_N2 A3 A_N3 Y3 Y_N3 PC VDD VSS"]
    assert "xbit1 A1 A_N1 Y1 Y_N1 PC VDD VSS buf__source" in lines
    assert sum(line.startswith(".subckt buf__source") for line in lines) == 1


def test_netlist_without_its_subckt_fails(built, tmp_path):
    _, template, _, _ = built
    (tmp_path / "buf__source.spice").write_text(".subckt other A Y\n.ends\n")
    (tmp_path / "pfal_and2__source.spice").write_text(".subckt pfal_and2__source A\n.ends\n")
    with pytest.raises(DrawError, match="no .subckt buf__source"):
        stack.netlist(template, "mixed", tmp_path, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_unknown_stack_missing_slice_and_pitch_mismatch_fail(built, tmp_path):
    out, template, table, layer_map = built
    with pytest.raises(DrawError, match="no stack 'nostack'"):
        stack.tile(template, table, "nostack", out / "gds", layer_map, tmp_path / "x.gds")

    with pytest.raises(DrawError, match="no layout of slice 'pfal_and2'"):
        stack.tile(template, table, "mixed", tmp_path, layer_map, tmp_path / "x.gds")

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
        stack.tile(template, table, "mixed", gds_dir, layer_map, tmp_path / "x.gds")
    assert gone(tmp_path / "x.gds")

    # a slice drawn with another rule set
    ports["boundary_nm"][3] -= 5
    ports["rule_set"] = "min"
    (gds_dir / "buf__source.json").write_text(json.dumps(ports))
    with pytest.raises(DrawError, match="buf__source is drawn with rule set min, the stack with min_sc"):
        stack.tile(template, table, "mixed", gds_dir, layer_map, tmp_path / "x.gds")
    assert gone(tmp_path / "x.gds")


# failures that leave no output

def test_missing_slice_layout_fails_and_leaves_nothing(built, tmp_path):
    out, template, table, layer_map = built
    gds_dir = tmp_path / "gds"
    gds_dir.mkdir()
    for suffix in (".gds", ".json"):
        name = f"pfal_and2__source{suffix}"
        (gds_dir / name).write_bytes((out / "gds" / name).read_bytes())
    (gds_dir / "buf__source.json").write_bytes((out / "gds" / "buf__source.json").read_bytes())

    for call in (lambda path: stack.tile(template, table, "mixed", gds_dir, layer_map, path),
                 lambda path: stack.array(template, table, SLICES, gds_dir, layer_map, path)):
        output = tmp_path / "out.gds"
        stale(output)
        with pytest.raises(DrawError, match=r"buf__source.gds: no layout of slice 'buf'"):
            call(output)
        assert gone(output)


def test_template_without_stacks_fails_and_leaves_nothing(built, tmp_path):
    out, template, table, layer_map = built
    bare = copy.deepcopy(template)
    del bare["stacks"]
    schematic = schematics(tmp_path / "schematic")

    for call in (lambda path: stack.tile(bare, table, "mixed", out / "gds", layer_map, path),
                 lambda path: stack.array(bare, table, SLICES, out / "gds", layer_map, path)):
        output = tmp_path / "out.gds"
        stale(output)
        with pytest.raises(DrawError, match=r"template source has no \[stacks\] table"):
            call(output)
        assert gone(output)

    for call in (lambda path: stack.netlist(bare, "mixed", schematic, path),
                 lambda path: stack.array_netlist(bare, SLICES, schematic, path)):
        output = tmp_path / "out.spice"
        output.write_text("old")
        with pytest.raises(DrawError, match=r"has no \[stacks\] table"):
            call(output)
        assert not output.exists()


def test_stack_with_an_unknown_slice_fails_and_leaves_nothing(built, tmp_path):
    out, template, table, layer_map = built
    odd = copy.deepcopy(template)
    odd["stacks"]["mixed"] = ["pfal_and2", "buf", "nand9", "buf"]
    schematic = schematics(tmp_path / "schematic")

    output = tmp_path / "out.gds"
    stale(output)
    with pytest.raises(DrawError, match="no layout of slice 'nand9'"):
        stack.tile(odd, table, "mixed", out / "gds", layer_map, output)
    assert gone(output)

    stale(output)
    with pytest.raises(DrawError, match="stack 'mixed' names slice 'nand9', which is not in the slice list"):
        stack.array(odd, table, SLICES, out / "gds", layer_map, output)
    assert gone(output)

    spice = tmp_path / "out.spice"
    spice.write_text("old")
    with pytest.raises(DrawError, match="nand9__source.spice: no schematic netlist"):
        stack.netlist(odd, "mixed", schematic, spice)
    assert not spice.exists()
    spice.write_text("old")
    with pytest.raises(DrawError, match="names slice 'nand9'"):
        stack.array_netlist(odd, SLICES, schematic, spice)
    assert not spice.exists()


def test_rule_table_of_another_rule_set_fails_and_leaves_nothing(built, tmp_path):
    out, template, _, layer_map = built
    other = RuleTable.load(out / "rules" / "min.json")
    for call in (lambda path: stack.tile(template, other, "mixed", out / "gds", layer_map, path),
                 lambda path: stack.array(template, other, SLICES, out / "gds", layer_map, path)):
        output = tmp_path / "out.gds"
        stale(output)
        with pytest.raises(DrawError, match="rule table min does not belong to template source, which draws with min_sc"):
            call(output)
        assert gone(output)

    output = tmp_path / "cli.gds"
    stale(output)
    code = stack.cli(["array", "--template", str(ROOT / "templates" / "source.toml"), "--rules", str(out / "rules" / "min.json"),
                      "--slices", *SLICES, "--gds-dir", str(out / "gds"), "--layermap", str(out / "rules" / "layermap.json"),
                      "-o", str(output)])
    assert code == 1
    assert gone(output)


def test_cli_reports_a_failure(built, tmp_path):
    out, _, _, _ = built
    output = tmp_path / "x.gds"
    stale(output)
    code = stack.cli(["layout", "--template", str(ROOT / "templates" / "source.toml"), "--stack", "nostack",
                      "--rules", str(out / "rules" / "min_sc.json"), "--gds-dir", str(tmp_path),
                      "--layermap", str(tmp_path / "none.json"), "-o", str(output)])
    assert code == 1
    assert gone(output)


# abutment array

def state_pairs(columns):
    states = [(column.slices[0], column.mirrored) for column in columns]
    return Counter(zip(states, states[1:]))


@pytest.mark.parametrize("count", [1, 2, 3, 4, 6, 7])
def test_de_bruijn_order_holds_every_ordered_pair_once(count):
    order = stack.de_bruijn(count)
    assert len(order) == count * count + 1
    assert Counter(zip(order, order[1:])) == Counter((first, second) for first in range(count)
                                                     for second in range(count))


def test_array_columns_pair_every_slice_state_once(built):
    _, template, _, _ = built
    columns = stack.array_columns(template, SLICES)
    single = [column for column in columns if not column.stack]
    assert len(single) == 17
    assert all(len(set(column.slices)) == 1 and len(column.slices) == 4 for column in single)
    states = [(name, mirrored) for name in SLICES for mirrored in (False, True)]
    assert state_pairs(single) == Counter((a, b) for a in states for b in states)

    # the stack twice plain, then mirrored, so it meets itself both ways
    tail = columns[len(single):]
    assert [(column.stack, column.mirrored) for column in tail] == [("mixed", False), ("mixed", False), ("mixed", True)]
    assert all(column.slices == template["stacks"]["mixed"] for column in tail)


def test_array_columns_with_three_slices(built):
    _, template, _, _ = built
    three = copy.deepcopy(template)
    three["stacks"] = {"one": ["c", "a", "b", "a"], "two": ["b", "b", "c", "c"]}
    columns = stack.array_columns(three, ["a", "b", "c"])
    single = [column for column in columns if not column.stack]
    assert len(single) == 37
    states = [(name, mirrored) for name in "abc" for mirrored in (False, True)]
    assert state_pairs(single) == Counter((a, b) for a in states for b in states)
    assert [(column.stack, column.mirrored) for column in columns[37:]] == [
        ("one", False), ("one", False), ("one", True), ("two", False), ("two", False), ("two", True)]

    with pytest.raises(DrawError, match="names a slice twice"):
        stack.array_columns(three, ["a", "b", "a", "c"])
    named = copy.deepcopy(three)
    named["stacks"]["abut"] = ["a"]
    with pytest.raises(DrawError, match="has the name of the abutment array"):
        stack.array_columns(named, ["a", "b", "c"])


def test_array_columns_abut_and_fill(built, arrayed):
    out, template, _, layer_map = built
    layout, top = read_gds(arrayed)
    ports = json.loads(arrayed.with_suffix(".json").read_text())
    height = round(template["pitch_um"] * 1000)
    columns = ports["columns"]
    assert len(columns) == 20

    x = 0
    for column in columns:
        assert column["x_nm"] == x
        x += column["width_nm"]
    assert ports["boundary_nm"] == [0, 0, x, 4 * height]
    boundary = flat(layout, top, layer_map, "BOUND")
    assert boundary.count() == 1 and boundary.bbox() == db.Box(0, 0, x, 4 * height)
    assert ports["joined"] == ["PC", "VDD", "VSS"]

    for column in columns:
        check_column(out, layer_map, layout, top, column["slices"], column["x_nm"], column["width_nm"],
                     column["mirrored"], height)

    # a mirrored stack has its fillers on the left, beside the turned-over buf bits
    narrow = slice_boxes(out, layer_map, "buf", "BOUND")[0]
    last = columns[-1]
    assert last["mirrored"] and last["stack"] == "mixed"
    fill = last["width_nm"] - narrow
    inside = [inst for inst in filler_instances(layout, top)
              if last["x_nm"] <= inst.bbox().left < last["x_nm"] + last["width_nm"]]
    assert sorted((inst.bbox().left, inst.bbox().right, inst.bbox().bottom) for inst in inside) == [
        (last["x_nm"], last["x_nm"] + fill, height), (last["x_nm"], last["x_nm"] + fill, 3 * height)]
    plain = columns[-2]
    inside = [inst for inst in filler_instances(layout, top)
              if plain["x_nm"] <= inst.bbox().left < plain["x_nm"] + plain["width_nm"]]
    assert sorted(inst.bbox().left for inst in inside) == [plain["x_nm"] + narrow] * 2

    # PC is one track in each column, labelled in every bit
    assert [text.string for text in texts(layout, top, layer_map, "MET2TXT")] == ["PC"] * 4 * len(columns)
    tracks = [polygon for polygon in flat(layout, top, layer_map, "MET2").each()
              if polygon.bbox().bottom == 0 and polygon.bbox().top == 4 * height]
    assert len(tracks) == len(columns)


def test_array_netlist_matches_the_layout_labels(built, arrayed, tmp_path):
    _, template, _, layer_map = built
    path = tmp_path / "abut__source.spice"
    assert stack.array_netlist(template, SLICES, schematics(tmp_path / "schematic"), path) == "abut__source"
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* ")
    header = [line.split() for line in lines if line.startswith(".subckt abut__source ")]
    assert len(header) == 1
    pins = header[0][2:]
    instances = [line.split() for line in lines if line.startswith("xc")]

    layout, top = read_gds(arrayed)
    labels = set()
    for key in stack.LABEL_KEYS:
        labels |= {text.string for text in texts(layout, top, layer_map, key)}
    assert set(pins) == labels
    assert len(pins) == len(set(pins))
    assert len(instances) == len(slice_instances(layout, top)) == 80
    assert sorted(instance[-1] for instance in instances) == sorted(
        layout.cell(inst.cell_index).name for inst in slice_instances(layout, top))

    # the port file lists the same ports in the same order, so the LEF and the netlist agree
    ports = json.loads(arrayed.with_suffix(".json").read_text())
    assert [port["name"] for port in ports["ports"]] == pins
    assert pins[-3:] == ["PC", "VDD", "VSS"]
    assert "c3_A_N2" in pins
    assert instances[3 * 4 + 2][:3] == ["xc3b2", "c3_A2", "c3_A_N2"]

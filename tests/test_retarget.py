import dataclasses
import json
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from chmig import cli as chmig_cli
from chmig.compact import pitch, retarget
from chmig.compact.compactor import Compactor, Shape
from chmig.compact.rulebook import RuleBook
from chmig.geometry.draw import load_template
from chmig.geometry.model import load_slice
from chmig.rules.table import RuleTable

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "templates" / "source.toml"
RELAXED = ROOT / "templates" / "relaxed.toml"
OUTPUTS = (".gds", ".json", ".lef", ".md")


@pytest.fixture(scope="session")
def least(rules, sources):
    model = load_slice(sources["pfal_and2"], sources["pfal_and2"].with_suffix(".json"), rules / "layermap.json")
    return pitch.least_pitch(model, RuleTable.load(rules / "relaxed.json"), load_template(RELAXED))


def template_at(tmp_path, pitch_nm):
    text = RELAXED.read_text()
    text, count = re.subn(r"(?m)^pitch_um = .*$", f"pitch_um = {pitch_nm / 1000:.3f}", text)
    assert count == 1
    path = tmp_path / "target.toml"
    path.write_text(text)
    return path


def run(source, target, rules, out, capsys):
    status = retarget.cli([str(source), "--from", str(SOURCE), "--to", str(target), "--rules", str(rules),
                           "-o", str(out)])
    return status, capsys.readouterr()


def outputs(out, cell):
    return sorted(path.name for path in out.glob(f"{cell}.*"))


def test_retarget_writes_layout_lef_and_report(rules, sources, tmp_path, capsys):
    status, printed = run(sources["buf"], RELAXED, rules, tmp_path, capsys)
    assert status == 0, printed.err
    assert outputs(tmp_path, "buf__relaxed") == sorted(f"buf__relaxed{suffix}" for suffix in OUTPUTS)

    model = load_slice(tmp_path / "buf__relaxed.gds", tmp_path / "buf__relaxed.json", rules / "layermap.json")
    assert model.boundary[3] == 4600
    sizes = sorted((device.name, device.w, device.l) for device in model.devices)
    assert sizes == [("MN1", 420, 150), ("MN2", 420, 150), ("MN3", 420, 150), ("MN4", 420, 150),
                     ("MP1", 420, 150), ("MP2", 420, 150)]

    # every nfet grown from 0.36 to 0.42 um is in the report, with its rule
    report = (tmp_path / "buf__relaxed.md").read_text()
    for device in ("MN1", "MN2", "MN3", "MN4"):
        assert f"| {device} | diff/tap.2 | 0.360 | 0.420 |" in report
    assert "| MP1 | diff/tap.2" not in report
    assert "| source | 2.300 | 4.600 | 10.580 |" in report


def test_relaxed_slice_has_no_standard_cell_marker(rules, sources, tmp_path, capsys):
    assert run(sources["buf"], RELAXED, rules, tmp_path, capsys)[0] == 0
    layout = kdb.Layout()
    layout.read(str(tmp_path / "buf__relaxed.gds"))
    marker = layout.find_layer(kdb.LayerInfo(81, 4))
    assert marker is None or layout.top_cell().shapes(marker).is_empty()


def test_retarget_to_the_source_template_keeps_the_marker(rules, sources, tmp_path, capsys):
    target = tmp_path / "again.toml"
    target.write_text(SOURCE.read_text().replace('name = "source"', 'name = "again"'))
    status, printed = run(sources["buf"], target, rules, tmp_path, capsys)
    assert status == 0, printed.err
    layout = kdb.Layout()
    layout.read(str(tmp_path / "buf__again.gds"))
    marker = layout.find_layer(kdb.LayerInfo(81, 4))
    box = kdb.Region(layout.top_cell().shapes(marker)).bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, 2300, 4600)


def test_retarget_into_the_least_pitch_fits(rules, sources, least, tmp_path, capsys):
    status, printed = run(sources["pfal_and2"], template_at(tmp_path, least.pitch), rules, tmp_path, capsys)
    assert status == 0, printed.err
    model = load_slice(tmp_path / "pfal_and2__relaxed.gds", tmp_path / "pfal_and2__relaxed.json",
                       rules / "layermap.json")
    assert model.boundary[3] == least.pitch


def test_retarget_5_nm_below_the_least_pitch_stops_and_writes_nothing(rules, sources, least, tmp_path, capsys):
    # stale outputs of an earlier run go too
    for suffix in OUTPUTS:
        (tmp_path / f"pfal_and2__relaxed{suffix}").write_text("stale")
    status, printed = run(sources["pfal_and2"], template_at(tmp_path, least.pitch - 5), rules, tmp_path, capsys)
    assert status == 1
    assert "short by 0.005 um" in printed.err
    assert "template pitch" in printed.err and "->" in printed.err
    assert outputs(tmp_path, "pfal_and2__relaxed") == []


def test_least_pitch_names_the_chain_at_5_nm_less(least):
    assert least.short.shortfall_um == 0.005
    assert "template pitch" in least.short.rules


def test_min_pitch_refuses_a_template_below_the_relaxed_least(rules, sources, least, tmp_path, capsys):
    template = tmp_path / "narrow.toml"
    template.write_text(re.sub(r"(?m)^pitch_um = .*$", f"pitch_um = {(least.pitch - 5) / 1000:.3f}",
                               SOURCE.read_text()))
    report = tmp_path / "pitch.md"
    argv = [str(sources["pfal_and2"]), "--template", str(template), "--rules", str(rules), "--tables", "relaxed",
            "-o", str(report)]
    assert pitch.cli(argv) == 1
    assert "above the source pitch" in capsys.readouterr().err
    assert f"| pfal_and2__source | {least.pitch / 1000:.3f} |" in report.read_text()


def test_min_pitch_accepts_a_template_at_the_relaxed_least(rules, sources, least, tmp_path, capsys):
    template = tmp_path / "exact.toml"
    template.write_text(re.sub(r"(?m)^pitch_um = .*$", f"pitch_um = {least.pitch / 1000:.3f}", SOURCE.read_text()))
    argv = [str(sources["pfal_and2"]), "--template", str(template), "--rules", str(rules), "--tables", "relaxed",
            "-o", str(tmp_path / "pitch.md")]
    assert pitch.cli(argv) == 0, capsys.readouterr().err


def test_garbled_gds_is_refused(rules, sources, tmp_path, capsys):
    gds = tmp_path / "buf__source.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbled" * 20)
    shutil.copy(sources["buf"].with_suffix(".json"), gds.with_suffix(".json"))
    status, printed = run(gds, RELAXED, rules, tmp_path, capsys)
    assert status == 1
    assert "chmig retarget:" in printed.err
    assert outputs(tmp_path, "buf__relaxed") == []


def test_source_without_labels_is_refused(rules, sources, tmp_path, capsys):
    layout = kdb.Layout()
    layout.read(str(sources["buf"]))
    top = layout.top_cell()
    for index in layout.layer_indexes():
        texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
        for shape in texts:
            top.shapes(index).erase(shape)
    gds = tmp_path / "buf__source.gds"
    layout.write(str(gds))
    shutil.copy(sources["buf"].with_suffix(".json"), gds.with_suffix(".json"))
    status, printed = run(gds, RELAXED, rules, tmp_path, capsys)
    assert status == 1
    assert "has no label" in printed.err
    assert outputs(tmp_path, "buf__relaxed") == []


def test_missing_source_is_refused(rules, tmp_path, capsys):
    status, printed = run(tmp_path / "nothing__source.gds", RELAXED, rules, tmp_path, capsys)
    assert status == 1
    assert "chmig retarget:" in printed.err


def row_parts(model):
    """y spans of the shapes drawn from the left edge to the right one, by layer and net."""
    right = model.boundary[2]
    return sorted((rectangle.layer, rectangle.net or "", rectangle.bottom, rectangle.top)
                  for rectangle in model.rectangles
                  if rectangle.left == 0 and rectangle.right == right and rectangle.layer not in ("BOUND",))


def test_slices_retargeted_apart_share_their_row(rules, sources, tmp_path, capsys):
    for name in ("buf", "pfal_and2"):
        status, printed = run(sources[name], RELAXED, rules, tmp_path, capsys)
        assert status == 0, printed.err
    models = [load_slice(tmp_path / f"{name}__relaxed.gds", tmp_path / f"{name}__relaxed.json", rules / "layermap.json")
              for name in ("buf", "pfal_and2")]
    parts = [[part for part in row_parts(model) if part[0] in ("NWELL", "LI", "MET1")] for model in models]
    assert parts[0] == parts[1]
    assert {part[0] for part in parts[0]} == {"NWELL", "LI", "MET1"}


def with_edge_stub(source, tmp_path, calma_li):
    """The buf source with an li stub of net A_N's shape drawn from the left edge."""
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.shapes(layout.layer(*calma_li)).insert(kdb.Box(0, 2000, 300, 2170))
    gds = tmp_path / "buf__source.gds"
    layout.write(str(gds))
    shutil.copy(source.with_suffix(".json"), gds.with_suffix(".json"))
    return gds


def test_a_shape_on_one_slice_edge_is_refused(rules, sources, tmp_path, capsys):
    calma = json.loads((rules / "layermap.json").read_text())["LI"]["calma"]
    status, printed = run(with_edge_stub(sources["buf"], tmp_path, calma), RELAXED, rules, tmp_path, capsys)
    assert status == 1
    assert "drawn on one slice edge only" in printed.err
    assert outputs(tmp_path, "buf__relaxed") == []


def test_a_slice_that_does_not_settle_is_refused(rules, sources, tmp_path, capsys):
    argv = [str(sources["buf"]), "--from", str(SOURCE), "--to", str(RELAXED), "--rules", str(rules),
            "--passes", "1", "-o", str(tmp_path)]
    assert retarget.cli(argv) == 1
    assert "did not settle in 1 pass of x then y" in capsys.readouterr().err
    assert outputs(tmp_path, "buf__relaxed") == []


def test_a_slice_given_twice_is_refused(rules, sources, tmp_path, capsys):
    argv = [str(sources["buf"]), str(sources["buf"]), "--from", str(SOURCE), "--to", str(RELAXED),
            "--rules", str(rules), "-o", str(tmp_path)]
    assert retarget.cli(argv) == 1
    assert "given twice" in capsys.readouterr().err


# the pin's own track (690) where PC leaves it free, else the nearest one that PC does not block
@pytest.mark.parametrize("pc_x, track", [(2000, 690), (230, 690), (690, 230)])
def test_pin_pads_pass_over_the_power_clock_track(rules, pc_x, track):
    frame = dataclasses.replace(retarget.frame_of(load_template(RELAXED)), pc_x=pc_x)
    shapes = [Shape(0, "li", "A", [300, 2000, 900, 2180], role="pin")]
    result = Compactor(shapes, RuleTable.load(rules / "relaxed.json"), frame, [0, 0, 2760, frame.pitch]).run()
    pad = next(shape for shape in result.shapes if shape.role == "access")
    assert (pad.box[0] + pad.box[2]) // 2 == track


def test_an_overlap_keeps_the_target_width(rules):
    table = RuleTable.load(rules / "relaxed.json")
    width = table.rule("li.1", "li")
    frame = retarget.frame_of(load_template(RELAXED))
    # an L of one net whose arms overlap by the source's li.1 only
    shapes = [Shape(0, "li", "A", [500, 2000, 900, 2170]), Shape(1, "li", "A", [730, 2000, 1300, 2600])]
    result = Compactor(shapes, table, frame, [0, 0, 2760, frame.pitch]).run()
    first, second = result.shapes[:2]
    assert first.box[2] - second.box[0] >= width > 170


def test_half_spacing_at_the_edge_is_rounded_up(rules):
    book = RuleBook(RuleTable.load(rules / "relaxed.json"))
    spacing = book.spacing("li").value
    assert spacing % 10 == 5
    assert book.margin("li").value == spacing // 2 + 3


# input errors

def with_port_file(source, folder, **changes):
    """A copy of a source slice in folder with keys of its port file changed, or dropped where None."""
    folder.mkdir(exist_ok=True)
    gds = folder / source.name
    shutil.copy(source, gds)
    data = json.loads(source.with_suffix(".json").read_text())
    for key, value in changes.items():
        if value is None:
            data.pop(key, None)
        else:
            data[key] = value
    gds.with_suffix(".json").write_text(json.dumps(data))
    return gds


def template_with(path, pattern, line, base=RELAXED):
    text, count = re.subn(pattern, line, base.read_text())
    assert count == 1
    path.write_text(text)
    return path


def offset_template(tmp_path, offset):
    return template_with(tmp_path / "offset.toml", r"(?m)^offset_um = .*$", f"offset_um = {offset}")


def run_from(source, source_template, target, rules, out, capsys):
    status = retarget.cli([str(source), "--from", str(source_template), "--to", str(target), "--rules", str(rules),
                           "-o", str(out)])
    return status, capsys.readouterr()


def test_a_slice_of_another_template_is_refused_and_writes_nothing(rules, sources, tmp_path, capsys):
    for suffix in OUTPUTS:
        (tmp_path / f"buf__relaxed{suffix}").write_text("stale")
    status, printed = run_from(sources["buf"], RELAXED, RELAXED, rules, tmp_path, capsys)
    assert status == 1
    assert "buf__source was drawn with template source, not relaxed as --from" in printed.err
    assert outputs(tmp_path, "buf__relaxed") == []


def test_a_slice_of_another_rule_set_is_refused(rules, sources, tmp_path, capsys):
    source_template = template_with(tmp_path / "from.toml", r'(?m)^rule_set = "min_sc"$', 'rule_set = "min"',
                                    base=SOURCE)
    status, printed = run_from(sources["buf"], source_template, RELAXED, rules, tmp_path, capsys)
    assert status == 1
    assert "buf__source was drawn with rule_set min_sc, not min as --from" in printed.err
    assert outputs(tmp_path, "buf__relaxed") == []


def test_a_port_file_without_template_is_retargeted(rules, sources, tmp_path, capsys):
    gds = with_port_file(sources["buf"], tmp_path / "in", template=None, rule_set=None)
    status, printed = run(gds, RELAXED, rules, tmp_path, capsys)
    assert status == 0, printed.err
    assert outputs(tmp_path, "buf__relaxed") == sorted(f"buf__relaxed{suffix}" for suffix in OUTPUTS)


def test_chmig_without_a_command_gives_the_usage_and_exits_2(capsys):
    assert chmig_cli.main([]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("usage: chmig COMMAND")


def test_chmig_help_gives_the_usage_and_exits_0(capsys):
    assert chmig_cli.main(["--help"]) == 0
    assert capsys.readouterr().out.startswith("usage: chmig COMMAND")


@pytest.mark.parametrize("option, folder", [("-o", "plain"), ("-o", "plain/inner"), ("--lef-dir", "plain"),
                                            ("--report-dir", "plain")])
def test_an_output_folder_that_is_a_file_is_refused(rules, sources, tmp_path, capsys, option, folder):
    (tmp_path / "plain").write_text("a file")
    out = tmp_path / "out"
    argv = [str(sources["buf"]), "--from", str(SOURCE), "--to", str(RELAXED), "--rules", str(rules), "-o", str(out)]
    argv += [option, str(tmp_path / folder)]
    status = retarget.cli(argv)
    err = capsys.readouterr().err
    assert status in (1, 2)
    assert f"{tmp_path / 'plain'} is a file, not a folder" in err
    assert "Traceback" not in err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["plain"]
    assert (tmp_path / "plain").read_text() == "a file"


def test_a_power_clock_outside_the_slice_is_refused(rules, sources, tmp_path, capsys):
    status, printed = run(sources["buf"], offset_template(tmp_path, 9.0), rules, tmp_path, capsys)
    assert status == 1
    # half met2.2 of the relaxed table (0.165 um) is 0.085 um on the grid, the track half 0.150 um
    assert "power_clock.offset_um = 9.0 um puts the met2 track outside buf__source" in printed.err
    assert "between 0.235 and 2.065 um" in printed.err
    assert outputs(tmp_path, "buf__relaxed") == []


@pytest.mark.parametrize("offset, refused", [(0.23, True), (0.235, False), (2.065, False), (2.07, True)])
def test_power_clock_room_ends_at_half_the_spacing_from_each_edge(rules, sources, tmp_path, offset, refused):
    model = load_slice(sources["buf"], sources["buf"].with_suffix(".json"), rules / "layermap.json")
    target = load_template(offset_template(tmp_path, offset))
    table = RuleTable.load(rules / "relaxed.json")
    if refused:
        with pytest.raises(retarget.RetargetError, match="power_clock.offset_um"):
            retarget.check_track_room(model, target, table)
    else:
        retarget.check_track_room(model, target, table)


@pytest.mark.parametrize("name, offset", [("buf", 1.16), ("buf", 1.4), ("buf", 2.0), ("pfal_and2", 1.16),
                                          ("pfal_and2", 1.4), ("pfal_and2", 2.3)])
def test_power_clock_moved_within_the_slice_is_retargeted(rules, sources, tmp_path, capsys, name, offset):
    status, printed = run(sources[name], offset_template(tmp_path, offset), rules, tmp_path, capsys)
    assert status == 0, printed.err
    layout = kdb.Layout()
    layout.read(str(tmp_path / f"{name}__relaxed.gds"))
    met2 = kdb.Region(layout.top_cell().shapes(layout.find_layer(kdb.LayerInfo(69, 20))))
    assert [(box.left, box.right) for box in (polygon.bbox() for polygon in met2.each())] == \
        [(round(offset * 1000) - 150, round(offset * 1000) + 150)]


@pytest.mark.xfail(strict=True, reason="an offset inside the slice that leaves the content too little room on its "
                                       "left still fails as a positive cycle through the template power-clock "
                                       "track, or as a pin that reaches no track, without naming "
                                       "power_clock.offset_um")
def test_a_power_clock_with_too_little_room_on_its_left_names_the_offset(rules, sources, tmp_path, capsys):
    status, printed = run(sources["buf"], offset_template(tmp_path, 0.5), rules, tmp_path, capsys)
    assert status == 1
    assert "power_clock.offset_um" in printed.err


def test_a_missing_gds_is_named_before_its_port_file(rules, tmp_path, capsys):
    status, printed = run(tmp_path / "nothing__source.gds", RELAXED, rules, tmp_path, capsys)
    assert status == 1
    assert f"{tmp_path / 'nothing__source.gds'}: no GDS" in printed.err
    assert "no port file" not in printed.err


FOREIGN_LAYERS = ((122, 16), (64, 16), (64, 59), (64, 5), (78, 44))


def foreign_cell(tmp_path, rules):
    """A flattened cell of another library, 2.72 um high, with its own port file."""
    calma = {key: tuple(entry["calma"]) for key, entry in json.loads((rules / "layermap.json").read_text()).items()}
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("foreign_and2")

    def box(layer, *corners):
        top.shapes(layout.layer(*layer)).insert(kdb.Box(*corners))

    def text(layer, name, x, y):
        top.shapes(layout.layer(*layer)).insert(kdb.Text(name, kdb.Trans(kdb.Point(x, y))))

    box(calma["BOUND"], 0, 0, 1840, 2720)
    box(calma["NWELL"], -190, 1305, 2030, 2910)
    box(calma["DIFF"], 135, 235, 1705, 1015)
    box(calma["DIFF"], 135, 1625, 1705, 2465)
    box(calma["POLY"], 495, 105, 645, 2615)
    box(calma["LI"], 85, 1075, 445, 1325)
    box(calma["MET1"], 0, -240, 1840, 240)
    box(calma["MET1"], 0, 2480, 1840, 2960)
    text(calma["LITXT"], "A", 265, 1200)
    text(calma["MET1TXT"], "VGND", 920, 0)
    text(calma["MET1TXT"], "VPWR", 920, 2720)
    box((122, 16), 0, -120, 1840, 120)
    box((64, 16), 0, 2600, 1840, 2840)
    text((64, 59), "VNB", 920, 0)
    text((64, 5), "VPB", 920, 2720)
    box((78, 44), 0, 1250, 1840, 2720)
    gds = tmp_path / "foreign_and2.gds"
    layout.write(str(gds))
    ports = [("A", "INPUT", "SIGNAL"), ("X", "OUTPUT", "SIGNAL"), ("VPWR", "INOUT", "POWER"),
             ("VGND", "INOUT", "GROUND"), ("VPB", "INOUT", "POWER"), ("VNB", "INOUT", "GROUND")]
    gds.with_suffix(".json").write_text(json.dumps({
        "cell": "foreign_and2", "boundary_nm": [0, 0, 1840, 2720],
        "ports": [{"name": name, "direction": direction, "use": use} for name, direction, use in ports]}))
    return gds


def test_a_foreign_cell_is_refused_in_one_message(rules, tmp_path, capsys):
    gds = foreign_cell(tmp_path, rules)
    status, printed = run(gds, RELAXED, rules, tmp_path, capsys)
    assert status == 1
    assert printed.err == (f"chmig retarget: {gds}: foreign_and2 is 2.720 um high against the source template "
                           "pitch of 4.600 um, and it has shapes on 64/5 (WELLTXT), 64/16 (WELLPIN), 64/59 (SUBTXT), "
                           "78/44 (HVTP), 122/16 (SUBPIN), layers not supported by the retargeter\n")
    assert outputs(tmp_path, "foreign_and2__relaxed") == []


def test_a_slice_5_nm_over_the_pitch_is_refused(rules, sources, tmp_path, capsys):
    gds = with_port_file(sources["buf"], tmp_path / "in", boundary_nm=[0, 0, 2300, 4605])
    status, printed = run(gds, RELAXED, rules, tmp_path, capsys)
    assert status == 1
    assert printed.err == (f"chmig retarget: {gds}: buf__source is 4.605 um high against the source template "
                           "pitch of 4.600 um\n")


def test_a_slice_with_one_foreign_layer_is_refused(rules, sources, tmp_path, capsys):
    layout = kdb.Layout()
    layout.read(str(sources["buf"]))
    layout.top_cell().shapes(layout.layer(78, 44)).insert(kdb.Box(0, 3000, 2300, 4600))
    gds = tmp_path / "in" / "buf__source.gds"
    gds.parent.mkdir()
    layout.write(str(gds))
    shutil.copy(sources["buf"].with_suffix(".json"), gds.with_suffix(".json"))
    status, printed = run(gds, RELAXED, rules, tmp_path, capsys)
    assert status == 1
    assert printed.err == (f"chmig retarget: {gds}: it has shapes on 78/44 (HVTP), a layer not supported by the "
                           "retargeter\n")

import dataclasses
import importlib.util
import json
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from chmig.compact import pitch, retarget
from chmig.compact.compactor import Compactor, Shape
from chmig.compact.rulebook import RuleBook
from chmig.geometry.draw import load_template
from chmig.geometry.model import load_slice
from chmig.rules import relaxed
from chmig.rules.table import RuleTable

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "templates" / "source.toml"
RELAXED = ROOT / "templates" / "relaxed.toml"
MARGINS = ROOT / "rules" / "margins.toml"
OUTPUTS = (".gds", ".json", ".lef", ".md")


def slice_script(name):
    spec = importlib.util.spec_from_file_location(f"retarget_{name}", ROOT / "slices" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def rules(rules_dir, tmp_path_factory):
    out = tmp_path_factory.mktemp("retarget_rules")
    for name in ("min_sc.json", "min.json", "layermap.json"):
        shutil.copy(rules_dir / name, out / name)
    assert relaxed.cli(["--min", str(out / "min.json"), "--margins", str(MARGINS), "-o", str(out / "relaxed.json")]) == 0
    return out


@pytest.fixture(scope="session")
def sources(rules, tmp_path_factory):
    table = RuleTable.load(rules / "min_sc.json")
    template = load_template(SOURCE)
    out = tmp_path_factory.mktemp("retarget_sources")
    paths = {}
    for name in ("buf", "pfal_and2"):
        gds = out / f"{name}__source.gds"
        slice_script(name).draw(table, template).write(gds)
        paths[name] = gds
    return paths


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


@pytest.mark.parametrize("pc_x, track", [(2000, 230), (230, 690), (690, 230)])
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

import json
import re

import klayout.db as kdb
import pytest

from conftest import ROOT
from chmig.checks import rules
from chmig.geometry.draw import Slice, load_template
from chmig.rules.table import RuleTable

SOURCE = ROOT / "templates" / "source.toml"
SHORTFALL = re.compile(r"^(\S+) \((.*?)\) at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\) um: (.*)$", re.M)


@pytest.fixture(scope="module")
def table_path(rules_dir):
    return rules_dir / "min_sc.json"


@pytest.fixture(scope="module")
def table(table_path):
    return RuleTable.load(table_path)


class Layout:
    def __init__(self, table):
        self.table = table
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("check")

    def box(self, key, x0, y0, x1, y1):
        layer = self.layout.layer(*self.table.layer(key))
        self.top.shapes(layer).insert(kdb.Box(x0, y0, x1, y1))

    def write(self, folder, name="check.gds"):
        path = folder / name
        self.layout.write(str(path))
        return path


def check(capsys, gds, table_path, *options):
    code = rules.cli([str(gds), "--table", str(table_path), *options])
    out, err = capsys.readouterr()
    return code, out, err


def shortfalls(out):
    return [(name, what, float(x), float(y), text) for name, what, x, y, text in SHORTFALL.findall(out)]


def measured(text):
    return float(text.split()[0])


def judged(capsys, drawing, tmp_path, table_path, short, rule, value):
    """A drawing at the limit passes; one short of it fails on the rule alone, with the value measured."""
    code, out, err = check(capsys, drawing.write(tmp_path), table_path)
    if not short:
        assert code == 0, out + err
        return
    assert code == 1
    found = shortfalls(out)
    assert [name for name, *_ in found] == [rule]
    assert measured(found[0][4]) == value / 1000


def mcon_stack(drawing, x, y, left, right, bottom, top, mcon=170):
    """mcon centred on (x, y) under met1 with the given enclosures, on a large li pad."""
    half = mcon // 2
    drawing.box("MCON", x - half, y - half, x + mcon - half, y + mcon - half)
    drawing.box("MET1", x - half - left, y - half - bottom, x + mcon - half + right, y + mcon - half + top)
    drawing.box("LI", x - 300, y - 300, x + 300, y + 300)


def transistor(drawing, table, endcap=None, source=None, drain=None, standard_cell=True):
    """scnfet of the standard-cell width and gate length, with its diffusion and poly ends."""
    width = table.data["device"]["diff/tap.2"]["nfet"]
    length = table.rule("poly.1a", "poly")
    endcap = table.rule("poly.8", "poly", "scnfet") if endcap is None else endcap
    source = table.rule("poly.7", "ndiff", "scnfet") if source is None else source
    drain = table.rule("poly.7", "ndiff", "scnfet") if drain is None else drain
    drawing.box("DIFF", 0, 0, source + length + drain, width)
    drawing.box("POLY", source, -endcap, source + length, width + endcap)
    drawing.box("NSDM", -500, -500, source + length + drain + 500, width + 500)
    if standard_cell:
        drawing.box("STDCELL", -500, -500, source + length + drain + 500, width + 500)
    return source, width


# one case at each limit and one 5 nm short

@pytest.mark.parametrize("short", [0, 5], ids=["at_limit", "5nm_short"])
def test_width(table, table_path, tmp_path, capsys, short):
    width = table.rule("met1.1", "m1") - short
    drawing = Layout(table)
    drawing.box("MET1", 0, 0, width, 1000)
    judged(capsys, drawing, tmp_path, table_path, short, "met1.1", width)


@pytest.mark.parametrize("short", [0, 5], ids=["at_limit", "5nm_short"])
def test_spacing(table, table_path, tmp_path, capsys, short):
    gap = table.rule("met1.2", "m1", "m1") - short
    drawing = Layout(table)
    drawing.box("MET1", 0, 0, 300, 1000)
    drawing.box("MET1", 300 + gap, 0, 600 + gap, 1000)
    judged(capsys, drawing, tmp_path, table_path, short, "met1.2", gap)


@pytest.mark.parametrize("short", [0, 5], ids=["at_limit", "5nm_short"])
@pytest.mark.parametrize("rule", ["met1.4", "met1.5"])
def test_enclosure(table, table_path, tmp_path, capsys, rule, short):
    drawing = Layout(table)
    if rule == "met1.4":
        # all round, with room on y for the area rule
        side = table.rule("met1.4", "mcon", "m1") - short
        mcon_stack(drawing, 1000, 1000, side, table.rule("met1.4", "mcon", "m1"), 110, 110)
    else:
        # on two opposite sides: only the left side decides, the bottom is short of it too
        side = table.rule("met1.5", "mcon", "m1") - short
        mcon_stack(drawing, 1000, 1000, side, 200, table.rule("met1.5", "mcon", "m1") - 5, 200)
    judged(capsys, drawing, tmp_path, table_path, short, rule, side)


@pytest.mark.parametrize("short", [0, 5], ids=["at_limit", "5nm_short"])
@pytest.mark.parametrize("rule", ["poly.8", "poly.7"])
def test_extension(table, table_path, tmp_path, capsys, rule, short):
    drawing = Layout(table)
    if rule == "poly.8":
        extension = table.rule("poly.8", "poly", "scnfet") - short
        transistor(drawing, table, endcap=extension)
    else:
        extension = table.rule("poly.7", "ndiff", "scnfet") - short
        transistor(drawing, table, drain=extension)
    code, out, err = check(capsys, drawing.write(tmp_path), table_path)
    if not short:
        assert code == 0, out + err
        return
    assert code == 1
    found = shortfalls(out)
    assert {name for name, *_ in found} == {rule}
    assert all(measured(text) == extension / 1000 for *_, text in found)


@pytest.mark.parametrize("short", [0, 5], ids=["at_limit", "5nm_short"])
def test_contact_to_gate(table, table_path, tmp_path, capsys, short):
    cut = table.rule("licon.1", "ndc")
    enclosure = table.rule("licon.5a", "ndc", "ndiff")
    spacing = table.rule("licon.11", "ndc", "scnfet")
    li_end = table.rule("li.5", "ndc", "li")
    drawing = Layout(table)
    gate, width = transistor(drawing, table, source=enclosure + cut + spacing)
    left = enclosure + short
    bottom = (width - cut) // 2
    drawing.box("CONT", left, bottom, left + cut, bottom + cut)
    drawing.box("LI", left, bottom - li_end, left + cut, bottom + cut + li_end)
    code, out, err = check(capsys, drawing.write(tmp_path), table_path)
    if not short:
        assert code == 0, out + err
        return
    assert code == 1
    found = shortfalls(out)
    assert [name for name, *_ in found] == ["licon.11"]
    assert measured(found[0][4]) == (gate - left - cut) / 1000


@pytest.mark.parametrize("size", [170, 165, 175], ids=["exact", "5nm_small", "5nm_large"])
def test_cut_size(table, table_path, tmp_path, capsys, size):
    assert table.rule("mcon.1", "mcon") == 170
    drawing = Layout(table)
    mcon_stack(drawing, 1000, 1000, 200, 200, 200, 200, mcon=size)
    code, out, err = check(capsys, drawing.write(tmp_path), table_path)
    if size == 170:
        assert code == 0, out + err
        return
    assert code == 1
    found = shortfalls(out)
    assert [name for name, *_ in found] == ["mcon.1"]
    assert found[0][4].startswith(f"{size / 1000:.3f} x {size / 1000:.3f} um, required exactly 0.170")


@pytest.mark.parametrize("short", [0, 5], ids=["at_limit", "5nm_short"])
def test_area(table, table_path, tmp_path, capsys, short):
    assert table.rule("met1.6", "m1") == 83000
    drawing = Layout(table)
    drawing.box("MET1", 0, 0, 200, 415 - short)
    code, out, err = check(capsys, drawing.write(tmp_path), table_path)
    if not short:
        assert code == 0, out + err
        return
    assert code == 1
    found = shortfalls(out)
    assert [name for name, *_ in found] == ["met1.6"]
    assert found[0][4] == "0.0820 um2, required 0.0830 um2"


# order of the report

@pytest.mark.parametrize("order", ["worse_first", "worse_last"])
def test_worst_reported_first(table, table_path, tmp_path, capsys, order):
    limit = table.rule("met1.2", "m1", "m1")
    pairs = [(0, limit - 10), (3000, limit - 20)]
    if order == "worse_first":
        pairs.reverse()
    drawing = Layout(table)
    for x, gap in pairs:
        drawing.box("MET1", x, 0, x + 300, 1000)
        drawing.box("MET1", x + 300 + gap, 0, x + 600 + gap, 1000)
    code, out, _ = check(capsys, drawing.write(tmp_path), table_path)
    assert code == 1
    found = shortfalls(out)
    assert [(name, measured(text)) for name, *_, text in found] == [
        ("met1.2", (limit - 20) / 1000), ("met1.2", (limit - 10) / 1000)]
    assert found[0][2] == pytest.approx(3.3 + (limit - 20) / 2000)


@pytest.mark.parametrize("sides", [(55, 200, 50, 200), (50, 200, 55, 200), (200, 55, 200, 50)],
                         ids=["better_across", "better_along", "short_on_the_far_sides"])
def test_directional_takes_the_better_pair(table, table_path, tmp_path, capsys, sides):
    assert table.rule("met1.5", "mcon", "m1") == 60
    drawing = Layout(table)
    mcon_stack(drawing, 1000, 1000, *sides)
    code, out, _ = check(capsys, drawing.write(tmp_path), table_path)
    assert code == 1
    found = shortfalls(out)
    assert [(name, measured(text)) for name, *_, text in found] == [("met1.5", 0.055)]


# one hand count

def test_hand_count(table, table_path, tmp_path, capsys):
    drawing = Layout(table)
    # met1 corner to corner, 0.100 um across and 0.060 um up; the square metric takes the larger
    drawing.box("MET1", 0, 0, 500, 500)
    drawing.box("MET1", 600, 560, 1100, 1060)
    # li side by side, 0.150 um apart over their whole height
    drawing.box("LI", 0, 2000, 500, 2500)
    drawing.box("LI", 650, 2000, 1150, 2500)
    code, out, _ = check(capsys, drawing.write(tmp_path), table_path)
    assert code == 1
    found = {name: (x, y, measured(text)) for name, _, x, y, text in shortfalls(out)}
    assert set(found) == {"met1.2", "li.3"}
    assert found["met1.2"][2] == 0.100
    assert found["li.3"] == (0.575, 2.250, 0.150)


# the reviewer's case: poly contact pads of neighbouring gates on adjacent tracks

def pad_slice(table, template, tracks, folder):
    cell = Slice(table, template, "pads")
    edge = cell.edge_offsets()
    row = cell.strip("n", max(edge["diff"], edge["poly_contact"]),
                     [("c", "VSS"), ("g", "A"), ("c", "Y"), ("g", "B"), ("c", "VSS")])
    for (x, _), track in zip(row["gates"], tracks):
        cell.poly_contact(x, track)
    cell.slice_ports(["A", "B"], ["Y"])
    cell.finish()
    gds = folder / "pads.gds"
    cell.write(gds)
    return gds, row


@pytest.mark.parametrize("tracks", [(0, 2), (0, 1)], ids=["two_apart", "adjacent"])
def test_generator_pads_on_adjacent_tracks(table, table_path, tmp_path, capsys, tracks):
    template = load_template(SOURCE)
    gds, row = pad_slice(table, template, tracks, tmp_path)
    code, out, err = check(capsys, gds, table_path, "--ports", str(gds.with_suffix(".json")))
    if tracks == (0, 2):
        assert code == 0, out + err
        return
    assert code == 1
    found = shortfalls(out)
    assert [name for name, *_ in found] == ["poly.2"]

    # pads reach licon.1 / 2 + licon.8 beyond the gate centres on either side
    (first, _), (second, _) = row["gates"]
    pad = table.rule("licon.1", "pc") // 2 + table.rule("licon.8", "pc", "poly")
    assert measured(found[0][4]) == (second - first - 2 * pad) / 1000


def test_gate_outside_the_standard_cell_marker(table, table_path, tmp_path, capsys):
    drawing = Layout(table)
    transistor(drawing, table, standard_cell=False)
    code, out, _ = check(capsys, drawing.write(tmp_path), table_path)
    assert code == 1
    assert "device type (gate)" in out
    assert "nfet (outside areaid.standardc), table min_sc draws scnfet" in out


# inputs that must fail

def test_missing_gds(table_path, tmp_path, capsys):
    code, _, err = check(capsys, tmp_path / "none.gds", table_path)
    assert code == 2
    assert "no GDS" in err


def test_garbled_gds(table_path, tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file\n" * 10)
    code, _, err = check(capsys, gds, table_path)
    assert code == 2
    assert "cannot read the GDS" in err


def test_drawing_without_shapes(table, table_path, tmp_path, capsys):
    drawing = Layout(table)
    drawing.box("BOUND", 0, 0, 500, 500)
    code, _, err = check(capsys, drawing.write(tmp_path), table_path)
    assert code == 2
    assert "holds no shape on a layer the check reads" in err


def test_missing_table(table, tmp_path, capsys):
    drawing = Layout(table)
    drawing.box("MET1", 0, 0, 500, 500)
    code, _, err = check(capsys, drawing.write(tmp_path), tmp_path / "none.json")
    assert code == 2
    assert "no rule table" in err


@pytest.mark.parametrize("text", ['{"table": "min_sc", "rules": [', '{"table": "min_sc"}',
                                  '{"table": "min_sc", "rules": [{"name": "met1.1"}], "fets": {}, "layers": {}, '
                                  '"grow": {}, "contacts": {}}'],
                         ids=["cut_short", "no_rules", "rule_without_value"])
def test_garbled_table(table, tmp_path, capsys, text):
    drawing = Layout(table)
    drawing.box("MET1", 0, 0, 500, 500)
    path = tmp_path / "garbled.json"
    path.write_text(text)
    code, _, err = check(capsys, drawing.write(tmp_path), path)
    assert code == 2
    assert "not a rule table" in err or "rule table has no" in err


def test_unknown_layer_stops_the_check(table, table_path, tmp_path, capsys):
    drawing = Layout(table)
    drawing.box("MET1", 0, 0, 500, 500)
    drawing.box("HVI", 0, 0, 500, 500)
    code, _, err = check(capsys, drawing.write(tmp_path), table_path)
    assert code == 2
    assert "layer HVI" in err


def test_rule_neither_checked_nor_listed(table, table_path, tmp_path, capsys):
    listed = tmp_path / "unchecked.toml"
    text = rules.UNCHECKED.read_text()
    assert 'rules = ["li.c2"]' in text
    listed.write_text(text.replace('rules = ["li.c2"]', 'rules = ["photo.2"]').replace('"photo.2", ', ""))
    drawing = Layout(table)
    drawing.box("LI", 0, 0, 500, 500)
    code, _, err = check(capsys, drawing.write(tmp_path), table_path, "--unchecked", str(listed))
    assert code == 2
    assert "rule li.c2:" in err and "neither checked nor listed" in err


def test_garbled_list_of_unchecked_rules(table, table_path, tmp_path, capsys):
    listed = tmp_path / "unchecked.toml"
    listed.write_text('[[unchecked]]\nreason = "no such rule"\nrules = ["nokit.1"]\n')
    drawing = Layout(table)
    drawing.box("MET1", 0, 0, 500, 500)
    code, _, err = check(capsys, drawing.write(tmp_path), table_path, "--unchecked", str(listed))
    assert code == 2
    assert "'nokit.1' is neither a rule name nor a key" in err


def test_port_file_of_another_rule_set(table, table_path, tmp_path, capsys):
    drawing = Layout(table)
    drawing.box("MET1", 0, 0, 500, 500)
    gds = drawing.write(tmp_path)
    ports = tmp_path / "check.json"
    ports.write_text(json.dumps({"cell": "check", "rule_set": "relaxed", "boundary_nm": [0, 0, 500, 500],
                                 "ports": [{"name": "VSS", "direction": "INOUT", "use": "GROUND"}]}))
    code, _, err = check(capsys, gds, table_path, "--ports", str(ports))
    assert code == 2
    assert "drawn with rule set relaxed, not min_sc" in err

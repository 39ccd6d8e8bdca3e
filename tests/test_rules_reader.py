import json
import re
from pathlib import Path

import pytest

from conftest import TECHFILE
from chmig.rules.reader import Reader, cli
from chmig.rules.table import RuleError, RuleTable
from chmig.rules.techfile import TechError, logical_lines

CASES = Path(__file__).resolve().parent / "cases" / "techfile"
HEADER = (CASES / "header.tech").read_text()


def snippet(tmp_path, name):
    path = tmp_path / f"{Path(name).stem}.tech"
    path.write_text(HEADER + (CASES / name).read_text())
    return path


def line_of(path, needle):
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if needle in text:
            return number
    raise AssertionError(f"{needle!r} not in {path}")


def by_name(rules, name):
    return [rule for rule in rules if rule["name"] == name]


def build(tmp_path, tech, *extra):
    out = tmp_path / "rules"
    assert cli(["--tech", str(tech), "-o", str(out), *extra]) == 0
    return out


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    if not TECHFILE.is_file():
        pytest.fail(f"installed tech file {TECHFILE} is missing")
    out = build(tmp_path_factory.mktemp("installed"), TECHFILE)
    return {name: RuleTable.load(out / f"{name}.json") for name in ("min_sc", "min")}, out


# tokenizer

def test_continuation_joins_lines_and_keeps_first_line_number():
    text = ' spacing a b \\\n\t75 corner_ok c \\\n\t"poly spacing < %d (poly.4)"\n width a 5 "x (y.1)"\n'
    lines = list(logical_lines(text))
    assert [line.number for line in lines] == [1, 4]
    assert lines[0].words == ["spacing", "a", "b", "75", "corner_ok", "c", "poly spacing < %d (poly.4)"]


def test_unclosed_quote_runs_to_end_of_line(tmp_path):
    path = snippet(tmp_path, "unclosed_quote.drc")
    rules = Reader(path).rules
    assert [rule["name"] for rule in rules] == ["li.1", "met1.1"]
    assert by_name(rules, "met1.1")[0]["line"] == line_of(path, "(met1.1)")


def test_installed_rect_only_messages_without_closing_quote(installed):
    text = TECHFILE.read_text().splitlines()
    unclosed = [number for number, line in enumerate(text, 1) if "rect_only" in line and line.count('"') == 1]
    assert len(unclosed) == 2

    # the rule after each of them must still be read from its own line
    tables, _ = installed
    for number in unclosed:
        following = next(n for n in range(number + 1, len(text) + 1) if text[n - 1].strip())
        assert any(rule["line"] == following for rule in tables["min"].rules), following


# rule kinds

def test_each_kind(tmp_path):
    path = snippet(tmp_path, "kinds.drc")
    rules = Reader(path).rules
    kinds = {rule["kind"] for rule in rules}
    assert kinds == {"width", "spacing", "surround", "overhang", "area", "fet_width", "edge"}

    poly_width = by_name(rules, "poly.1a")[0]
    assert poly_width["kind"] == "width" and poly_width["value"] == 150 and "other" not in poly_width
    assert "scnfet" in poly_width["types"] and "polysilicon" in poly_width["types"]

    poly_diff = by_name(rules, "poly.4")[0]
    assert poly_diff["kind"] == "spacing" and poly_diff["value"] == 75
    assert poly_diff["flags"] == ["corner_ok"] and "nfet" in poly_diff["corner"]
    assert poly_diff["line"] == line_of(path, "spacing allpoly alldiff")

    enclosure = by_name(rules, "met1.4")[0]
    assert enclosure["kind"] == "surround" and enclosure["flags"] == ["absence_illegal"]
    assert "mcon" in enclosure["types"] and "met1" in enclosure["other"] and "v1" in enclosure["other"]
    assert enclosure["planes"] == {"types": ["metal1"], "other": []}

    overhang = by_name(rules, "poly.7")[0]
    assert overhang["kind"] == "overhang" and overhang["value"] == 250
    assert "ndc" in overhang["types"]
    assert overhang["other"] == ["nmos", "ntransistor", "nfet", "scnmos", "scntransistor", "scnfet"]

    area = by_name(rules, "met1.6")[0]
    assert area["kind"] == "area" and area["value"] == 83000 and area["min_width"] == 140 and "other" not in area

    widths = {rule["value"]: rule for rule in by_name(rules, "diff/tap.2")}
    assert sorted(widths) == [360, 420]
    assert widths[360]["kind"] == "fet_width"
    assert "scnfet" in widths[360]["types"] and "nfet" not in widths[360]["types"]
    assert "pc" in widths[420]["poly"] and "other" not in widths[420]
    assert widths[420]["key"] == "diff/tap.2:*poly:allfetsstd"

    # an edge between plain lists is kept, a butting-junction edge is not
    gate_tap = by_name(rules, "poly.6")
    assert len(gate_tap) == 1 and gate_tap[0]["kind"] == "edge" and gate_tap[0]["value"] == 300
    assert "psd" in gate_tap[0]["types"] and "ndiff" in gate_tap[0]["other"]
    assert not by_name(rules, "psd.5a")

    # skipped keywords leave nothing behind
    for name in ("met1.3b", "poly.11", "x.3a", "diff/tap.4", "licon.16"):
        assert not by_name(rules, name), name


def test_layer_forms(tmp_path):
    rules = Reader(snippet(tmp_path, "kinds.drc")).rules
    spacing = by_name(rules, "li.3")[0]

    # *li is locali and every contact with a locali residue
    for name in ("li", "locali", "pc", "ndc", "psc", "mcon"):
        assert name in spacing["types"]
    assert "met1" not in spacing["types"]

    # aliases of aliases
    poly = by_name(rules, "poly.1a")[0]
    assert {"poly", "pc", "nfet", "scpfet", "npd"} <= set(poly["types"])

    cut = by_name(rules, "mcon.2")[0]
    assert cut["key"] == "mcon.2:mcon/m1:mcon/m1"
    assert cut["planes"] == {"types": ["metal1"], "other": ["metal1"]}


def test_via_tiles_give_mask_rules(tmp_path):
    rules = Reader(snippet(tmp_path, "kinds.drc")).rules
    expected = {"via.1a": (260, 150), "via.2": (60, 170), "via.5a": (30, 85)}
    for name, (tile, mask) in expected.items():
        (rule,) = by_name(rules, name)
        assert rule["value"] == mask
        assert rule["conversion"]["tile_value"] == tile and rule["conversion"]["border"] == 55
        assert rule["conversion"]["contact"] == "via1"
        (written,) = by_name(rules, rule["conversion"]["tile_rule"])
        assert written["value"] == tile and written["conversion"] is None

    # a plain name on a via tile is kept once, at its mask value
    (enclosure,) = by_name(rules, "met3.4")
    assert enclosure["value"] == 65 and enclosure["conversion"]["tile_value"] == 25

    # mcon tiles have no border, so their rules are not converted
    assert by_name(rules, "mcon.1")[0]["conversion"] is None


# variants

def test_variant_blocks(tmp_path):
    names = {rule["name"] for rule in Reader(snippet(tmp_path, "variants.drc")).rules}
    assert names == {"li.1", "met2.1", "met3.1", "met5.1"}


# multi-valued names

@pytest.mark.parametrize("case", ["licon11_plain_first.drc", "licon11_core_first.drc"])
def test_licon11_in_both_orders(tmp_path, case):
    out = build(tmp_path, snippet(tmp_path, case))
    for name, standard_cell, device in (("min_sc", True, 50), ("min", False, 55)):
        table = RuleTable.load(out / f"{name}.json")
        assert table.rule("licon.11", "ndc", "nfet") == 55
        assert table.rule("licon.11", "pdc", "scpfet") == 50
        assert table.rule("licon.11", "ndc", "npd") == 40
        assert table.data["device"]["licon.11"] == device
        with pytest.raises(RuleError, match="ambiguous"):
            table.rule("licon.11")
        widths = table.data["device"]["diff/tap.2"]
        assert widths == ({"nfet": 360, "pfet": 360} if standard_cell else {"nfet": 420, "pfet": 420})


def test_device_value_split_between_nfet_and_pfet_stops(tmp_path, capsys):
    out = tmp_path / "rules"
    assert cli(["--tech", str(snippet(tmp_path, "licon11_split.drc")), "-o", str(out)]) == 1
    assert "licon.11 differs between nfet and pfet ([55, 60])" in capsys.readouterr().err
    assert not (out / "min_sc.json").exists()


def test_area_needs_an_integer_but_no_grid(tmp_path):
    (rule,) = Reader(snippet(tmp_path, "area_integer.drc")).rules
    assert rule["value"] == 56101


# inputs that must stop the reader

ERRORS = {
    "no_name": ('spacing < %d"', "rule has no name"),
    "off_grid": (" 172 ", "value 172 is off the 5 nm grid"),
    "area_fraction": ("83000.5", "expected a non-negative integer"),
    "unknown_layer": ("lix", "unknown layer 'lix'"),
    "unknown_plane": ("mcon/m9", "unknown plane 'm9'"),
    "garbled": ("touching_ok 170", "unknown spacing adjacency '170'"),
    "missing_message": ("surround mcon/m1", "garbled surround line"),
    "unknown_keyword": ("spacings", "unknown drc keyword 'spacings'"),
    "fast_only_garbled": ('(li.1)" 170', "garbled width line"),
    "scale_mismatch": ("scalefactor 1\n", "drc scalefactor 1 differs"),
    "corner_without_list": ("corner_ok", "unknown spacing adjacency 'corner_ok'"),
}


@pytest.mark.parametrize("case", sorted(ERRORS))
def test_bad_line_stops_reader_with_its_line_number(tmp_path, case):
    needle, reason = ERRORS[case]
    path = snippet(tmp_path, f"errors/{case}.drc")
    number = path.read_text()[: path.read_text().index(needle)].count("\n") + 1
    with pytest.raises(TechError) as caught:
        Reader(path)
    assert caught.value.line == number
    assert f"{path}:{number}: " in str(caught.value)
    assert reason in str(caught.value)


def test_failed_run_leaves_no_table(tmp_path, capsys):
    out = build(tmp_path, snippet(tmp_path, "kinds.drc"))
    assert (out / "min_sc.json").is_file()
    assert cli(["--tech", str(snippet(tmp_path, "errors/off_grid.drc")), "-o", str(out)]) == 1
    assert "off the 5 nm grid" in capsys.readouterr().err
    assert not any(out.iterdir())


def test_missing_tech_file(tmp_path, capsys):
    missing = tmp_path / "none.tech"
    assert cli(["--tech", str(missing), "-o", str(tmp_path / "rules")]) == 1
    assert f"no Magic tech file at {missing}" in capsys.readouterr().err


def test_kit_without_tech_file(tmp_path, capsys):
    assert cli(["--kit", "nokit", "-o", str(tmp_path / "rules")]) == 1
    error = capsys.readouterr().err
    assert "no Magic tech file for kit 'nokit'" in error and "nokit/libs.tech/magic/nokit.tech" in error
    assert not (tmp_path / "rules" / "min.json").exists()


def test_kit_picks_its_own_tech_file(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / "mini" / "libs.tech" / "magic"
    kit.mkdir(parents=True)
    (kit / "mini.tech").write_text(HEADER + (CASES / "kinds.drc").read_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    out = tmp_path / "rules"
    assert cli(["--kit", "mini", "-o", str(out)]) == 0
    assert json.loads((out / "min.json").read_text())["techfile"] == str(kit / "mini.tech")


# snippet tables

def test_snippet_tables(tmp_path):
    out = build(tmp_path, snippet(tmp_path, "kinds.drc"))
    layer_map = json.loads((out / "layermap.json").read_text())
    assert layer_map["MET1"] == {"calma": [68, 20]} and layer_map["MET1PIN"] == {"calma": [68, 16]}
    assert "PI1" not in layer_map

    table = RuleTable.load(out / "min_sc.json")
    assert table.grow == {"nsdm": 125, "psdm": 125, "npc": 100}
    assert table.data["bridge"] == {"nsdm": 380, "psdm": 380, "npc": 270}
    assert table.contact("via1").border == 55 and table.contact("mcon").grid_spacing == 190
    assert not list(out.glob(".*.tmp"))


# installed tech file

def test_twelve_values_from_installed_file(installed):
    tables, _ = installed
    sc, plain = tables["min_sc"], tables["min"]
    expected = [
        (plain, ("mcon.1",), 170),
        (plain, ("mcon.2",), 190),
        (plain, ("met1.4", "mcon"), 30),
        (plain, ("met1.5", "mcon"), 60),
        (plain, ("met1.6", "met1"), 83000),
        (plain, ("licon.1", "ndc"), 170),
        (plain, ("licon.11", "ndc", "nfet"), 55),
        (sc, ("licon.11", "ndc", "scnfet"), 50),
        (plain, ("diff/tap.2", "nfet"), 420),
        (sc, ("diff/tap.2", "scnfet"), 360),
        (plain, ("li.3", "li", "li"), 170),
        (plain, ("poly.2", "poly", "poly"), 210),
    ]
    source = TECHFILE.read_text().splitlines()
    for table, lookup, value in expected:
        assert table.rule(*lookup) == value, lookup

        # the value stands on the line the rule was read from
        (rule,) = [rule for rule in table.entries(*lookup) if rule["value"] == value]
        text = " ".join(source[rule["line"] - 1 : rule["line"] + 2])
        assert re.search(rf"\s{value}\s", text), (lookup, text)


def test_installed_device_blocks(installed):
    tables, _ = installed
    assert tables["min_sc"].data["device"] == {"diff/tap.2": {"nfet": 360, "pfet": 360}, "licon.11": 50, "poly.1a": 150}
    assert tables["min"].data["device"] == {"diff/tap.2": {"nfet": 420, "pfet": 420}, "licon.11": 55, "poly.1a": 150}
    assert tables["min_sc"].rules == tables["min"].rules
    assert tables["min_sc"].fets == {"nfet": "scnfet", "pfet": "scpfet"}


def test_installed_via_conversion_and_grow(installed):
    tables, out = installed
    table = tables["min"]
    assert table.rule("via.1a") == 150
    assert table.rule("via.1a + 2 * via.4a") == 260
    assert table.rule("via.2") == 170
    assert table.rule("via.5a", "via1", "met1") == 85
    assert table.grow == {"nsdm": 125, "psdm": 125, "npc": 100}
    via = table.contact("via1")
    assert (via.border, via.grid_size, via.grid_spacing) == (55, 150, 170)
    assert table.contact("licon").border == 0 and table.contact("mcon").border == 0

    layer_map = json.loads((out / "layermap.json").read_text())
    assert layer_map["NWELL"]["calma"] == [64, 20] and layer_map["STDCELL"]["calma"] == [81, 4]
    assert layer_map["MCON"]["calma"] == [67, 44]
    assert table.layer("MET1PIN") == (68, 16)


def test_installed_keys_are_unique_and_values_on_grid(installed):
    tables, _ = installed
    rules = tables["min"].rules
    assert len({rule["key"] for rule in rules}) == len(rules)
    for rule in rules:
        assert isinstance(rule["value"], int)
        if rule["kind"] != "area":
            assert rule["value"] % 5 == 0, rule["key"]

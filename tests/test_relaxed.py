import copy
import json
import re

import pytest

from conftest import ROOT, TECHFILE
from chmig.geometry.draw import Rules
from chmig.rules import relaxed, rulesets
from chmig.rules.reader import cli as read_rules
from chmig.rules.table import RuleTable

CASES = ROOT / "tests" / "cases" / "relaxed"
MARGINS = ROOT / "rules" / "margins.toml"
DRAW = ROOT / "src" / "chmig" / "geometry" / "draw.py"

ORDER = ("min_sc", "min", "relaxed")

# largest mcon the kit's KLayout deck accepts (ct.1_b)
MCON_MAX = 170


@pytest.fixture(scope="session")
def rules_dir(tmp_path_factory):
    if not TECHFILE.is_file():
        pytest.fail(f"installed tech file {TECHFILE} is missing")
    out = tmp_path_factory.mktemp("rules")
    assert read_rules(["--tech", str(TECHFILE), "-o", str(out)]) == 0
    assert relax(out / "min.json", MARGINS, out / "relaxed.json") == 0
    return out


@pytest.fixture(scope="session")
def tables(rules_dir):
    return {name: RuleTable.load(rules_dir / f"{name}.json") for name in ORDER}


def relax(min_path, margins, out):
    return relaxed.cli(["--min", str(min_path), "--margins", str(margins), "-o", str(out)])


def by_key(table):
    return {rule["key"]: rule for rule in table.rules}


def stale(path):
    path.write_text("stale\n")
    return path


def write_table(path, data):
    path.write_text(json.dumps(data))
    return path


# relaxed table

def test_relaxed_table_is_min_plus_margin(tables):
    rules = by_key(tables["relaxed"])
    assert tables["relaxed"].name == "relaxed"
    assert tables["relaxed"].fets == tables["min"].fets

    spacing = rules["met1.2:allm1,m1fill:allm1,*obsm1,m1fill"]
    assert (spacing["min_value"], spacing["margin"], spacing["value"]) == (140, 25, 165)
    assert spacing["margin_class"] == "spacing"

    well = rules["dnwell.2:dnwell"]
    assert (well["min_value"], well["margin"], well["value"]) == (3000, 0, 3000)
    assert well["key"] in tables["relaxed"].data["unchanged"]
    assert spacing["key"] not in tables["relaxed"].data["unchanged"]


def test_every_rule_records_margin_and_min(tables):
    base = by_key(tables["min"])
    for rule in tables["relaxed"].rules:
        assert rule["min_value"] == base[rule["key"]]["value"]
        assert rule["value"] == rule["min_value"] + rule["margin"]
        assert rule["margin"] % relaxed.GRID == 0
    assert len(tables["relaxed"].rules) == len(tables["min"].rules)


def test_case_margins_exact(rules_dir, tmp_path):
    out = tmp_path / "relaxed.json"
    assert relax(rules_dir / "min.json", CASES / "inside.toml", out) == 0
    rules = by_key(RuleTable.load(out))

    assert rules["met1.2:allm1,m1fill:allm1,*obsm1,m1fill"]["value"] == 165
    assert rules["via.5a:v1/m1:*m1,rm1"]["value"] == 90
    assert rules["via.5a - via.4a:v1/m1:*m1,rm1"]["value"] == 35
    assert rules["met1.1:*m1,rm1"]["value"] == 140
    assert rules["mcon.1:mcon/m1"]["value"] == 170


def test_name_with_several_keys_gets_margin_on_each(rules_dir, tmp_path):
    out = tmp_path / "relaxed.json"
    assert relax(rules_dir / "min.json", CASES / "inside.toml", out) == 0
    table = RuleTable.load(out)
    areas = [(rule["key"], rule["value"]) for rule in table.entries("li.6")]
    assert areas == [("li.6:allli,*obsli", 57100), ("li.6:allli,*obsli,coreli", 57100)]
    assert table.rule("li.6", "li") == 57100


def test_key_raises_only_its_own_rule(rules_dir, tmp_path):
    out = tmp_path / "relaxed.json"
    assert relax(rules_dir / "min.json", CASES / "inside.toml", out) == 0
    rules = by_key(RuleTable.load(out))
    assert rules["poly.8:*poly:allfetsstd,allfetsspecial"]["value"] == 135
    assert rules["poly.8:*poly:allfetscore"]["value"] == 110


def test_relaxed_never_below_min_and_min_never_below_min_sc(tables):
    relaxed_rules = by_key(tables["relaxed"])
    min_sc_rules = by_key(tables["min_sc"])
    for rule in tables["min"].rules:
        assert relaxed_rules[rule["key"]]["value"] >= rule["value"], rule["key"]
        assert rule["value"] >= min_sc_rules[rule["key"]]["value"], rule["key"]


def test_lookups_ordered_min_sc_min_relaxed(tables):
    for name, first, second, kind in rulesets.RULES:
        values = [rulesets.lookup(tables[table], name, first, second, kind)[0] for table in ORDER]
        assert values == sorted(values), (name, first, second, values)

    devices = [tables[table].data["device"] for table in ORDER]
    for fet in ("nfet", "pfet"):
        widths = [device["diff/tap.2"][fet] for device in devices]
        assert widths == sorted(widths)
    for name in ("licon.11", "poly.1a"):
        values = [device[name] for device in devices]
        assert values == sorted(values)


def test_relaxed_keeps_devices_and_cuts(tables):
    assert tables["relaxed"].data["device"] == tables["min"].data["device"]
    assert tables["relaxed"].contacts == tables["min"].contacts
    for rule in tables["relaxed"].rules:
        if relaxed.fixed(rule):
            assert rule["margin"] == 0 and rule["value"] == rule["min_value"], rule["key"]


def test_relaxed_mcon_is_never_wider(tables):
    mcon = tables["relaxed"].rule("mcon.1", "mcon")
    assert mcon == tables["min"].rule("mcon.1", "mcon") == tables["relaxed"].contact("mcon").grid_size
    assert mcon <= MCON_MAX
    assert Rules(tables["relaxed"]).mcon == mcon


def test_slices_can_draw_from_relaxed(tables):
    drawn = vars(Rules(tables["relaxed"]))
    assert drawn["m1_space"] == 165
    assert drawn["licon_gate"] == 55


def test_rules_the_slices_use_carry_a_margin(tables):
    fixed_names = {"licon.2", "mcon.2", "via.2"}
    for name, first, second, kind in rulesets.RULES:
        first, second = rulesets.resolve(tables["relaxed"], first), rulesets.resolve(tables["relaxed"], second)
        for rule in tables["relaxed"].entries(name, first, second, kind):
            if relaxed.fixed(rule) or name in fixed_names:
                assert rule["margin"] == 0, rule["key"]
            else:
                assert rule["margin"] > 0, rule["key"]


# refused margins

REFUSED = {
    "off_grid.toml": "not a multiple of 5",
    "off_grid_area.toml": "not a multiple of 5",
    "negative.toml": "negative",
    "unknown_name.toml": "met1.99",
    "unknown_key.toml": "met1.2:allm1",
    "mcon_width.toml": "cut size",
    "mcon_in_width.toml": "cut size",
    "via_expression.toml": "cut size",
    "licon11.toml": "defines the device",
    "licon11_key.toml": "defines the device",
    "fet_width.toml": "defines the device",
    "gate_length.toml": "defines the device",
    "garbled.toml": "garbled margins file",
    "empty.toml": "no class",
    "no_rules.toml": "no list of rule names",
    "text_margin.toml": "not an integer",
    "both_units.toml": "exactly one of",
    "unknown_field.toml": "unknown keys",
    "area_in_nm.toml": "area rule",
    "width_in_nm2.toml": "width rule",
    "twice.toml": "and so does class",
    "mask_without_tile.toml": "tile form",
    "tile_without_mask.toml": "tile form",
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_margins_stop_the_build(rules_dir, tmp_path, capsys, case):
    out = stale(tmp_path / "relaxed.json")
    assert relax(rules_dir / "min.json", CASES / case, out) == 1
    assert REFUSED[case] in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_mcon_margin_names_the_rule(rules_dir, tmp_path, capsys):
    assert relax(rules_dir / "min.json", CASES / "mcon_width.toml", tmp_path / "relaxed.json") == 1
    assert "mcon.1:mcon/m1 a margin of 5" in capsys.readouterr().err


def test_missing_margins_file(rules_dir, tmp_path, capsys):
    out = stale(tmp_path / "relaxed.json")
    assert relax(rules_dir / "min.json", CASES / "absent.toml", out) == 1
    assert "no margins file" in capsys.readouterr().err
    assert not out.exists()


# min table

def test_missing_min_table(tmp_path, capsys):
    out = stale(tmp_path / "relaxed.json")
    assert relax(tmp_path / "absent.json", MARGINS, out) == 1
    assert "no rule table" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_min_table(tmp_path, capsys):
    out = stale(tmp_path / "relaxed.json")
    assert relax(CASES / "garbled_min.json", MARGINS, out) == 1
    assert "not a rule table" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("source", ["min_sc", "relaxed"])
def test_table_other_than_min_is_refused(rules_dir, tmp_path, capsys, source):
    out = stale(tmp_path / "relaxed.json")
    assert relax(rules_dir / f"{source}.json", MARGINS, out) == 1
    assert f"table is '{source}'" in capsys.readouterr().err
    assert not out.exists()


def garbled_copy(rules_dir, tmp_path, change):
    data = json.loads((rules_dir / "min.json").read_text())
    change(data)
    return write_table(tmp_path / "min.json", data)


def drop_value(data):
    del data["rules"][0]["value"]


def off_grid_value(data):
    data["rules"][0]["value"] += 1


def repeat_key(data):
    data["rules"].append(copy.deepcopy(data["rules"][0]))


def drop_layers(data):
    del data["layers"]


def list_contacts(data):
    data["contacts"] = [1, 2]


def text_value(data):
    data["rules"][0]["value"] = "3000"


@pytest.mark.parametrize(
    "change, message",
    [
        (drop_value, "no non-negative integer value"),
        (text_value, "no non-negative integer value"),
        (off_grid_value, "off the 5 nm grid"),
        (repeat_key, "used twice"),
        (drop_layers, "has no 'layers'"),
        (list_contacts, "garbled rule table"),
    ],
)
def test_garbled_rules_in_min_table(rules_dir, tmp_path, capsys, change, message):
    source = garbled_copy(rules_dir, tmp_path, change)
    out = stale(tmp_path / "relaxed.json")
    assert relax(source, MARGINS, out) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


# rulesets section

def rulesets_cli(paths, out):
    return rulesets.cli(["--tables", *[str(path) for path in paths], "-o", str(out)])


def table_paths(rules_dir):
    return [rules_dir / f"{name}.json" for name in ORDER]


def test_rulesets_section(rules_dir, tmp_path):
    out = tmp_path / "reports" / "rulesets.md"
    assert rulesets_cli(table_paths(rules_dir), out) == 0
    lines = out.read_text().splitlines()
    assert "`chmig rulesets`" in lines[0] and "do not edit" in lines[0]
    assert "| rule | layers | kind | min_sc | min | relaxed |" in lines

    # met1.2 is 0.14 um in the kit and gets the 25 nm spacing margin
    assert "| met1.2 | m1 to m1 | spacing | 0.14 | 0.14 | 0.165 |" in lines
    assert "| licon.11 | ndc to nfet (own) | spacing | 0.05 | 0.055 | 0.055 |" in lines
    assert "| li.6 | li | area | 0.0561 | 0.0561 | 0.0661 |" in lines
    assert "| mcon.1 | mcon | width | 0.17 | 0.17 | 0.17 |" in lines
    assert "| min_sc | scnfet | scpfet |" in lines


def test_rulesets_values_match_tables(rules_dir, tables, tmp_path):
    out = tmp_path / "rulesets.md"
    assert rulesets_cli(table_paths(rules_dir), out) == 0
    text = out.read_text()
    for name in ("met2.2", "poly.2", "diff/tap.9"):
        entry = next(item for item in rulesets.RULES if item[0] == name)
        values = [rulesets.lookup(table, *entry)[0] / 1000 for table in tables.values()]
        row = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
        assert [float(cell) for cell in row.strip("|").split("|")[3:]] == values


def without_rule(path, tmp_path, name):
    data = json.loads(path.read_text())
    data["rules"] = [rule for rule in data["rules"] if rule["name"] != name]
    return write_table(tmp_path / path.name, data)


@pytest.mark.parametrize("position", [0, 2])
def test_rulesets_fails_on_missing_rule(rules_dir, tmp_path, capsys, position):
    paths = table_paths(rules_dir)
    paths[position] = without_rule(paths[position], tmp_path, "met1.2")
    out = stale(tmp_path / "rulesets.md")
    assert rulesets_cli(paths, out) == 1
    assert "no rule met1.2" in capsys.readouterr().err
    assert not out.exists()


def test_rulesets_fails_on_missing_cifoutput_value(rules_dir, tmp_path, capsys):
    data = json.loads((rules_dir / "min.json").read_text())
    del data["bridge"]
    paths = table_paths(rules_dir)
    paths[1] = write_table(tmp_path / "min.json", data)
    out = stale(tmp_path / "rulesets.md")
    assert rulesets_cli(paths, out) == 1
    assert "no bridge value for npc" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("bad", ["garbled_min.json", "absent.json"])
def test_rulesets_fails_on_garbled_or_missing_table(rules_dir, tmp_path, capsys, bad):
    paths = table_paths(rules_dir)
    paths[0] = CASES / bad
    out = stale(tmp_path / "rulesets.md")
    assert rulesets_cli(paths, out) == 1
    assert "rule table" in capsys.readouterr().err
    assert not out.exists()


def test_rulesets_fails_on_two_tables_of_one_name(rules_dir, tmp_path, capsys):
    paths = [rules_dir / "min.json", rules_dir / "min.json"]
    out = stale(tmp_path / "rulesets.md")
    assert rulesets_cli(paths, out) == 1
    assert "share a name" in capsys.readouterr().err
    assert not out.exists()


def test_rulesets_lists_every_lookup_of_draw_rules():
    # the lookups are read from the text of draw.py, so that the list cannot drift from the drawing
    source = DRAW.read_text()
    body = source[source.index("class Rules"):source.index("class Port")]
    placeholders = {"nfet": rulesets.NFET, "pfet": rulesets.PFET}
    found = set()
    for call in re.finditer(r"\br\(([^()]*)\)", body):
        parts = [part.strip() for part in call.group(1).split(",")]
        kind = None
        if parts[-1].startswith("kind="):
            kind = parts.pop()[len("kind="):].strip('"')
        words = [part.strip('"') if part.startswith('"') else placeholders[part] for part in parts]
        words += [None] * (3 - len(words))
        found.add((*words, kind))
    assert found
    listed = set(rulesets.RULES)
    assert found <= listed
    assert listed - found == {("diff/tap.2", rulesets.NFET, None, "fet_width")}

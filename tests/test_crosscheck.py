import json
import shutil
from pathlib import Path

import pytest

from conftest import PDK_ROOT, ROOT, TECHFILE
from chmig.rules import reader
from chmig.rules.crosscheck import DECKS, HEADER, cli, read_deck

CASES = ROOT / "tests" / "cases" / "crosscheck"
NAMES = ROOT / "rules" / "deck_names.toml"
KIT_DECKS = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "drc"
LYDRC, MR = "sky130A.lydrc", "sky130A_mr.drc"

MCON_SPACING = "mcon.2:mcon/m1:mcon/m1,obsmcon/m1"
LICON_PLAIN = "licon.11:ndc,pdc:nfet,nfetlvt,pfet,pfethvt,pfetlvt,pfetmvt"
LICON_CELL = "licon.11:ndc,pdc:scnfet,scpfet,scpfethvt"
FET_PLAIN = "diff/tap.2:*poly:allfetsstd"
FET_CELL = "diff/tap.2:*poly:allfetsspecial"
ENDCAP = "poly.8:*poly:allfetsstd,allfetsspecial"
ENDCAP_CORE = "poly.8:*poly:allfetscore"
MULTI_VALUED = ("licon.11", "poly.8", "diff/tap.2")


# helpers

def run(tmp_path, tables, decks, names, capsys=None):
    out = tmp_path / "out" / "crosscheck.md"
    argv = ["--tables", *[str(table) for table in tables], "--decks", str(decks), "--names", str(names), "-o", str(out)]
    code = cli(argv)
    text = out.read_text() if out.exists() else None
    error = capsys.readouterr().err if capsys else ""
    return code, text, error


def copy_decks(source, tmp_path, deck=None, *replacements):
    target = tmp_path / "decks"
    target.mkdir(exist_ok=True)
    for name in DECKS:
        shutil.copy(source / name, target / name)
    if deck is not None:
        path = target / deck
        text = path.read_text()
        for old, new in replacements:
            assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times in {deck}"
            text = text.replace(old, new)
        path.write_text(text)
    return target


def swap_lines(path, first, second):
    lines = path.read_text().splitlines(keepends=True)
    one = [index for index, line in enumerate(lines) if first in line]
    two = [index for index, line in enumerate(lines) if second in line]
    assert len(one) == 1 and len(two) == 1
    lines[one[0]], lines[two[0]] = lines[two[0]], lines[one[0]]
    path.write_text("".join(lines))


def edited_table(source, tmp_path, edit, name=None):
    data = json.loads(Path(source).read_text())
    edit(data)
    path = tmp_path / (name or Path(source).name)
    path.write_text(json.dumps(data, indent=1))
    return path


def set_value(key, value):
    def edit(data):
        found = [rule for rule in data["rules"] if rule["key"] == key]
        assert len(found) == 1, key
        found[0]["value"] = value
    return edit


def reverse_name(name):
    def edit(data):
        places = [index for index, rule in enumerate(data["rules"]) if rule["name"] == name]
        assert len(places) > 1, name
        rules = [data["rules"][index] for index in places]
        for index, rule in zip(places, reversed(rules)):
            data["rules"][index] = rule
    return edit


def report_rows(text, section="## Compared rules"):
    lines = text.split(section, 1)[1].split("\n## ", 1)[0].splitlines() + [""]
    rows = []
    for line, following in zip(lines, lines[1:]):
        if line.startswith("| ") and not following.startswith("|---"):
            rows.append([cell.strip() for cell in line.strip("|").split(" | ")])
    return rows


def rows_for(text, key, section="## Compared rules"):
    return [row for row in report_rows(text, section) if row[1] == key]


def edited_names(tmp_path, old, new, source=None):
    text = Path(source or CASES / "deck_names.toml").read_text()
    assert old in text, old
    path = tmp_path / "deck_names.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# installed kit

@pytest.fixture(scope="session")
def kit_tables(tmp_path_factory):
    if not TECHFILE.is_file():
        pytest.fail(f"installed tech file {TECHFILE} is missing")
    for name in DECKS:
        if not (KIT_DECKS / name).is_file():
            pytest.fail(f"installed deck {KIT_DECKS / name} is missing")
    out = tmp_path_factory.mktemp("rules")
    assert reader.cli(["--tech", str(TECHFILE), "-o", str(out)]) == 0
    return [out / "min_sc.json", out / "min.json"]


@pytest.fixture(scope="session")
def kit_report(kit_tables, tmp_path_factory):
    code, text, _ = run(tmp_path_factory.mktemp("kit"), kit_tables, KIT_DECKS, NAMES)
    return code, text


def test_installed_kit_passes(kit_report, kit_tables):
    code, text = kit_report
    assert code == 0
    assert text.splitlines()[0] == HEADER
    assert "No value differs." in text
    assert "## Differences" not in text

    # every table key is either compared or listed with its reason
    keys = {rule["key"] for rule in json.loads(kit_tables[0].read_text())["rules"]}
    compared = {row[1] for row in report_rows(text)}
    skipped = {row[0]: row[1] for row in report_rows(text, "## Rules no deck checks")}
    assert compared | set(skipped) == keys
    assert not compared & set(skipped)
    assert all(reason for reason in skipped.values())
    assert all(row[-1] == "same" and row[0] == "min_sc, min" for row in report_rows(text))


def test_installed_kit_pairs_names_that_differ(kit_report):
    _, text = kit_report
    outputs = {(row[1], row[3]): (row[4], row[5]) for row in report_rows(text)}
    assert outputs[(MCON_SPACING, LYDRC)] == ("ct.2", "190 nm")
    assert outputs[("met1.4:mcon/m1:*met1", MR)] == ("791_m1.4", "30 nm")
    assert outputs[(LICON_CELL, LYDRC)] == ("licon.11a", "50 nm")
    assert outputs[(LICON_PLAIN, LYDRC)] == ("licon.11", "55 nm")
    assert outputs[(FET_PLAIN, LYDRC)][1] == "420 nm"
    assert outputs[(FET_CELL, LYDRC)][1] == "360 nm"
    assert outputs[("via.1a:v1/m1", LYDRC)] == ("via.1a", "150 nm")
    assert outputs[("via.2 - 2 * via.4a:v1:v1", MR)] == ("via.2 - 2 * via.4a", "60 nm (170 - 2 * 55)")

    # the _mr deck's difftap.2 is a core-area diff width and is never paired with the transistor width
    assert not any(row[3] == MR and row[4].startswith("difftap.2") for row in report_rows(text))
    unused = {(row[0], row[2]): row[3] for row in report_rows(text, "## Deck outputs that no table rule maps to")}
    assert unused[(MR, "difftap.2")] == "140 nm"

    skipped = dict(report_rows(text, "## Rules no deck checks"))
    assert "SRAM" in skipped["licon.11:ndc,pdc:npd,npass,ppu"]
    assert "SRAM" in skipped[ENDCAP_CORE]


def test_installed_kit_squares_grid_spacing(kit_report):
    _, text = kit_report
    grid = report_rows(text, "## Squares-grid spacing")
    contacts = {row[1] for row in grid}
    assert contacts == {"licon", "mcon", "via1", "via2", "via3", "via4"}
    assert ["min_sc, min", "mcon", "190 nm", MCON_SPACING, "190 nm", "same"] in grid
    assert ["min_sc, min", "via1", "170 nm", "via.2:v1:v1", "170 nm", "same"] in grid


# multi-valued names in both orders

@pytest.mark.parametrize("name", MULTI_VALUED)
def test_table_in_other_order(kit_tables, kit_report, tmp_path, name):
    tables = [edited_table(path, tmp_path, reverse_name(name)) for path in kit_tables]
    code, text, _ = run(tmp_path, tables, KIT_DECKS, NAMES)
    assert code == 0
    rows = lambda report: sorted(row for row in report_rows(report) if row[1].startswith(name + ":"))
    assert rows(text) == rows(kit_report[1])


@pytest.mark.parametrize("first, second", [("licon.11", "licon.11a"), ("difftap.2", "difftap.2")])
def test_deck_in_other_order(kit_tables, kit_report, tmp_path, first, second):
    decks = copy_decks(KIT_DECKS, tmp_path)
    if first == second:
        swap_lines(decks / LYDRC, "min. gate (exempt areaid.sc) width", "min. gate inside areaid.sc width")
    else:
        swap_lines(decks / LYDRC, f'output("{first}",', f'output("{second}",')
    code, text, _ = run(tmp_path, kit_tables, decks, NAMES)
    assert code == 0
    assert report_rows(text) == report_rows(kit_report[1])


@pytest.mark.parametrize("plain, special", [(LICON_PLAIN, LICON_CELL), (FET_PLAIN, FET_CELL), (ENDCAP, ENDCAP_CORE)])
def test_table_values_swapped_fail(kit_tables, tmp_path, capsys, plain, special):
    data = json.loads(kit_tables[0].read_text())
    values = {rule["key"]: rule["value"] for rule in data["rules"]}
    assert values[plain] != values[special]

    def swap(data):
        set_value(plain, values[special])(data)
        set_value(special, values[plain])(data)

    table = edited_table(kit_tables[0], tmp_path, swap)
    code, text, error = run(tmp_path, [table], KIT_DECKS, NAMES, capsys)
    assert code == 1
    differing = {row[1] for row in report_rows(text, "## Differences")}
    assert plain in differing
    assert f"{plain} is {values[special]} nm" in error


@pytest.mark.parametrize("replacements, keys", [
    (
        [("min. licon spacing to gate : 0.055um", "min. licon spacing to gate : 0.05um"),
         ("spacing to gate inside areaid.sc : 0.05um", "spacing to gate inside areaid.sc : 0.055um")],
        {LICON_PLAIN, LICON_CELL, "licon.11:mvndc,mvpdc:mvnfet,mvnfetesd,mvnnfet,nnfet,mvpfet,mvpfetesd"},
    ),
    (
        [("(exempt areaid.sc) width : 0.42um", "(exempt areaid.sc) width : 0.36um"),
         ("inside areaid.sc width : 0.36um", "inside areaid.sc width : 0.42um")],
        {FET_PLAIN, FET_CELL},
    ),
])
def test_deck_values_swapped_fail(kit_tables, tmp_path, replacements, keys):
    decks = copy_decks(KIT_DECKS, tmp_path, LYDRC, *replacements)
    code, text, _ = run(tmp_path, kit_tables, decks, NAMES)
    assert code == 1
    assert {row[1] for row in report_rows(text, "## Differences")} == keys


# a value off by one grid step

@pytest.mark.parametrize("deck, old, new, key, table_value, deck_value", [
    (LYDRC, "ct.2 : min. mcon spacing : 0.19um", "ct.2 : min. mcon spacing : 0.195um", MCON_SPACING, 190, 195),
    (LYDRC, "ct.2 : min. mcon spacing : 0.19um", "ct.2 : min. mcon spacing : 0.185um", MCON_SPACING, 190, 185),
    (MR, "791_m1.4 : min. m1 enclosure of mcon : 0.03um", "791_m1.4 : min. m1 enclosure of mcon : 0.035um",
     "met1.4:mcon/m1:*met1", 30, 35),
    (LYDRC, "inside areaid.sc : 0.05um", "inside areaid.sc : 0.045um", LICON_CELL, 50, 45),
    (LYDRC, "(endcap) : 0.13um", "(endcap) : 0.135um", ENDCAP, 130, 135),
    (MR, "via.4a : min. m1 enclosure of 0.15um via : 0.055um", "via.4a : min. m1 enclosure of 0.15um via : 0.06um",
     "via.2 - 2 * via.4a:v1:v1", 60, 50),
])
def test_deck_value_off_by_one_step_fails(kit_tables, tmp_path, capsys, deck, old, new, key, table_value, deck_value):
    decks = copy_decks(KIT_DECKS, tmp_path, deck, (old, new))
    code, text, error = run(tmp_path, kit_tables, decks, NAMES, capsys)
    assert code == 1
    differing = [row for row in report_rows(text, "## Differences") if row[1] == key and row[3] == deck]
    assert differing and differing[0][2] == f"{table_value} nm"
    assert differing[0][5].startswith(f"{deck_value} nm")
    assert f"{key} is {table_value} nm" in error
    assert "values differ, so the check fails" in text


@pytest.mark.parametrize("key, step", [
    ("met1.2:allm1,m1fill:allm1,*obsm1,m1fill", 5),
    ("met1.2:allm1,m1fill:allm1,*obsm1,m1fill", -5),
    (LICON_CELL, 5),
    (FET_PLAIN, -5),
    ("via.1a:v1/m1", 5),
    ("met1.6:allm1,*obsm1", 5),
])
def test_table_value_off_by_one_step_fails(kit_tables, tmp_path, capsys, key, step):
    values = {rule["key"]: rule["value"] for rule in json.loads(kit_tables[1].read_text())["rules"]}
    table = edited_table(kit_tables[1], tmp_path, set_value(key, values[key] + step))
    code, text, error = run(tmp_path, [kit_tables[0], table], KIT_DECKS, NAMES, capsys)
    assert code == 1
    differing = [row for row in report_rows(text, "## Differences") if row[1] == key]
    assert differing and all(row[0] == "min" for row in differing)
    unit = "nm²" if key.startswith("met1.6") else "nm"
    assert all(row[2] == f"{values[key] + step} {unit}" for row in differing)
    assert f"min: {key} is {values[key] + step} {unit}" in error


def test_mcon_spacing_fault_fails_twice(kit_tables, tmp_path):
    # the patched reader of the mcon fault: both the drc line and its squares-grid check must fail
    table = edited_table(kit_tables[0], tmp_path, set_value(MCON_SPACING, 170))
    code, text, _ = run(tmp_path, [table], KIT_DECKS, NAMES)
    assert code == 1
    assert {row[3] for row in rows_for(text, MCON_SPACING, "## Differences")} == {LYDRC, MR}
    grid = report_rows(text, "## Differences")
    assert ["min_sc", "mcon", "190 nm", MCON_SPACING, "170 nm", "differs"] in grid


@pytest.mark.parametrize("contact, spacing", [("mcon", 195), ("via1", 165), ("licon", 175)])
def test_squares_grid_spacing_differs(kit_tables, tmp_path, capsys, contact, spacing):
    def edit(data):
        data["contacts"][contact]["grid_spacing"] = spacing

    table = edited_table(kit_tables[0], tmp_path, edit)
    code, text, error = run(tmp_path, [table], KIT_DECKS, NAMES, capsys)
    assert code == 1
    grid = [row for row in report_rows(text, "## Differences") if row[1] == contact]
    assert grid and all(row[2] == f"{spacing} nm" and row[-1] == "differs" for row in grid)
    assert f"{contact} squares-grid spacing is {spacing} nm" in error
    assert all(row[-1] == "same" for row in report_rows(text, "## Compared rules"))


# case decks

def run_case(tmp_path, capsys, table=None, decks=None, names=None):
    return run(tmp_path, [table or CASES / "min_sc.json"], decks or CASES / "decks", names or CASES / "deck_names.toml",
               capsys)


def test_case_passes(tmp_path, capsys):
    code, text, _ = run_case(tmp_path, capsys)
    assert code == 0
    rows = {(row[1], row[3]): row[4:] for row in report_rows(text)}
    assert rows[("met1.6:allm1,*obsm1", LYDRC)] == ["m1.6", "83000 nm²", "same"]
    assert rows[("poly.8:*poly:allfetsstd,allfetsspecial", LYDRC)] == ["poly.8", "130 nm", "same"]
    assert rows[("diff/tap.2:*poly:allfetsspecial", LYDRC)] == ["difftap.2 (inside areaid.sc)", "360 nm", "same"]
    assert rows[("via.2 - 2 * via.4a:v1:v1", LYDRC)] == ["via.2 - 2 * via.4a", "60 nm (170 - 2 * 55)", "same"]
    unused = report_rows(text, "## Deck outputs that no table rule maps to")
    assert [row[:4] for row in unused] == [[MR, "5", "difftap.2", "140 nm"]]


def test_deck_reader_values_and_lines():
    outputs = {(output.name, output.line): output for output in read_deck(CASES / "decks" / LYDRC)}
    lines = (CASES / "decks" / LYDRC).read_text().splitlines()
    for (name, line), output in outputs.items():
        assert f'output("{name}"' in lines[line - 1]
    by_name = {name: output for (name, _), output in outputs.items()}
    assert by_name["ct.2"].value == 190 and by_name["ct.2"].checked == 190
    assert by_name["m1.6"].value == 83000 and by_name["m1.6"].area
    assert by_name["poly.8"].value == 130
    assert by_name["via.4a"].value == 55
    assert by_name["ct.4"].value is None
    assert by_name["via.1b"].value is None and "no single value" in by_name["via.1b"].note
    assert len([output for output in outputs.values() if output.name == "ct.2"]) == 1


def test_description_wins_over_check_call(tmp_path):
    decks = copy_decks(CASES / "decks", tmp_path, LYDRC, ("mcon.space(0.19,", "mcon.space(0.2,"))
    ct2 = [output for output in read_deck(decks / LYDRC) if output.name == "ct.2"][0]
    assert (ct2.value, ct2.checked) == (190, 200)


def test_missing_deck_fails(tmp_path, capsys):
    decks = copy_decks(CASES / "decks", tmp_path)
    (decks / MR).unlink()
    code, text, error = run_case(tmp_path, capsys, decks=decks)
    assert code == 1 and text is None
    assert f"{MR}: deck file is missing" in error


@pytest.mark.parametrize("deck, old, new, message", [
    (MR, 'output("791_m1.4", "791_m1.4 : m1', 'output("791_m1.4" "791_m1.4 : m1', "cannot split"),
    (MR, '"ct.2 : spacing of mcon : 0.19um")', '"ct.2 : spacing of mcon : 0.19um)', "cannot split"),
    (MR, "mcon.space(0.19, euclidian)", "mcon.space((0.19, euclidian)", "cannot split"),
    (MR, '"m1.4 : mcon can\'t lie outside m1")', '"m1.4 : mcon can\'t lie outside m1").output("x", "y")',
     "cannot split"),
    (LYDRC, '.output("ct.4", "ct.4', '.output(ct_4, "ct.4', "cannot split"),
    (LYDRC, "</text>", "", "not a KLayout macro"),
])
def test_garbled_deck_fails(tmp_path, capsys, deck, old, new, message):
    decks = copy_decks(CASES / "decks", tmp_path, deck, (old, new))
    code, text, error = run_case(tmp_path, capsys, decks=decks)
    assert code == 1 and text is None
    assert message in error and deck in error


def test_garbled_line_number_in_lydrc(tmp_path, capsys):
    decks = copy_decks(CASES / "decks", tmp_path, LYDRC, ('.output("ct.4", "ct.4', '.output(ct_4, "ct.4'))
    _, _, error = run_case(tmp_path, capsys, decks=decks)
    number = next(index for index, line in enumerate((decks / LYDRC).read_text().splitlines(), 1) if "ct_4" in line)
    assert f"{LYDRC}:{number}:" in error


@pytest.mark.parametrize("old, new, message", [
    ('output = "791_m1.4"', 'output = "m1.4"', "no readable value"),
    ('output = "ct.2" },\n  { deck = "sky130A_mr.drc"', 'output = "via.1b" },\n  { deck = "sky130A_mr.drc"',
     "no readable value"),
    ('output = "ct.2" }', 'output = "ct.9" }', "has no output 'ct.9'"),
    ('description = "inside areaid.sc"', 'description = "in the core"', "with 'in the core' in its description"),
    ('output = "difftap.2", description = "outside areaid.sc"', 'output = "difftap.2"', "holds several values"),
    ('expression = "via.2 - 2 * via.4a"', 'expression = "via.2 - 2 * via.4b"', "has no output 'via.4b'"),
    ('output = "poly.8"', 'output = "m1.6"', "is a length, but the deck gives an area"),
])
def test_bad_map_entry_fails(tmp_path, capsys, old, new, message):
    names = edited_names(tmp_path, old, new)
    code, text, error = run_case(tmp_path, capsys, names=names)
    assert code == 1 and text is None
    assert message in error


def test_unreadable_deck_value_fails(tmp_path, capsys):
    decks = copy_decks(CASES / "decks", tmp_path, LYDRC, ("licon to gate : 0.055um", "licon to gate : 0.0525um"))
    code, text, error = run_case(tmp_path, capsys, decks=decks)
    assert code == 1 and text is None
    assert "off the 5 nm grid" in error and "licon.11" in error


def test_missing_map_fails(tmp_path, capsys):
    code, text, error = run_case(tmp_path, capsys, names=tmp_path / "absent.toml")
    assert code == 1 and text is None
    assert "no deck name map" in error


@pytest.mark.parametrize("old, new, message", [
    ("[grid_spacing]", "[grid_spacing", "garbled deck name map"),
    ('not_compared = "SRAM gate"', 'not_compared = "SRAM gate"\nchecks = []', "either 'checks' or 'not_compared'"),
    ('checks = [{ deck = "sky130A.lydrc", output = "licon.11a" }]', "checks = []", "empty check list"),
    ('deck = "sky130A.lydrc", output = "licon.11a"', 'deck = "nokit.lydrc", output = "licon.11a"',
     "names deck 'nokit.lydrc'"),
    ('deck = "sky130A.lydrc", output = "licon.11a"', 'deck = "sky130A.lydrc"', "exactly one of"),
    ('expression = "via.2 - 2 * via.4a"', 'expression = "via.2 - - via.4a"', "garbled expression"),
    ('expression = "via.2 - 2 * via.4a"', 'expression = "via.2 -"', "garbled expression"),
    ('not_compared = "SRAM gate"', 'not_compared = ""', "one-line text"),
    ('mcon = "mcon.2"', 'mcon = ""', "must name a spacing rule"),
])
def test_garbled_map_fails(tmp_path, capsys, old, new, message):
    names = edited_names(tmp_path, old, new)
    code, text, error = run_case(tmp_path, capsys, names=names)
    assert code == 1 and text is None
    assert message in error


def test_unlisted_table_rule_fails(tmp_path, capsys):
    def add(data):
        data["rules"].append({"key": "met1.1:*m1,rm1", "name": "met1.1", "kind": "width", "value": 140})

    table = edited_table(CASES / "min_sc.json", tmp_path, add)
    code, text, error = run_case(tmp_path, capsys, table=table)
    assert code == 1 and text is None
    assert "rule 'met1.1:*m1,rm1' is neither mapped nor listed as not compared" in error


def test_map_entry_without_rule_fails(tmp_path, capsys):
    def drop(data):
        data["rules"] = [rule for rule in data["rules"] if rule["key"] != "met1.4:mcon/m1:*met1"]

    table = edited_table(CASES / "min_sc.json", tmp_path, drop)
    code, text, error = run_case(tmp_path, capsys, table=table)
    assert code == 1 and text is None
    assert "map entry 'met1.4:mcon/m1:*met1' matches no rule of the tables" in error


def test_contact_without_spacing_rule_fails(tmp_path, capsys):
    names = edited_names(tmp_path, 'via1 = "via.2"\n', "")
    code, text, error = run_case(tmp_path, capsys, names=names)
    assert code == 1 and text is None
    assert "contact 'via1' has no spacing rule" in error


@pytest.mark.parametrize("content", ["{", '{"table": "min_sc"}'])
def test_garbled_table_fails(tmp_path, capsys, content):
    table = tmp_path / "min_sc.json"
    table.write_text(content)
    code, text, error = run_case(tmp_path, capsys, table=table)
    assert code == 1 and text is None
    assert "min_sc.json" in error


def test_failed_run_removes_old_report(tmp_path, capsys):
    out = tmp_path / "out" / "crosscheck.md"
    out.parent.mkdir()
    out.write_text("old report\n")
    decks = copy_decks(CASES / "decks", tmp_path)
    (decks / LYDRC).unlink()
    code, text, _ = run_case(tmp_path, capsys, decks=decks)
    assert code == 1 and text is None
    assert list(out.parent.iterdir()) == []


def test_difference_still_writes_report(tmp_path, capsys):
    table = edited_table(CASES / "min_sc.json", tmp_path, set_value("via.2:v1:v1", 175))
    code, text, _ = run_case(tmp_path, capsys, table=table)
    assert code == 1
    assert text.splitlines()[0] == HEADER
    differences = report_rows(text, "## Differences")
    assert ["min_sc", "via.2:v1:v1", "175 nm", LYDRC, "via.2", "170 nm", "differs"] in differences
    assert ["min_sc", "via1", "170 nm", "via.2:v1:v1", "175 nm", "differs"] in differences
    assert [path.name for path in (tmp_path / "out").iterdir()] == ["crosscheck.md"]

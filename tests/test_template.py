import copy

import klayout.db as kdb
import pytest

from conftest import ROOT
from test_draw import SLICES, TRACKS, Written, pitch_limit, slice_script, table_with, tables, template  # noqa: F401
from chmig.geometry.draw import GRID, DrawError, Filler, Row, Rules, Slice, load_template

SOURCE = ROOT / "templates" / "source.toml"


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def write_template(data, path):
    lines = [f"{key} = {toml_value(value)}" for key, value in data.items() if not isinstance(value, dict)]
    for key, value in data.items():
        if isinstance(value, dict):
            lines.append(f"\n[{key}]")
            lines += [f"{name} = {toml_value(inner)}" for name, inner in value.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def changed(template, key, value):
    data = copy.deepcopy(template)
    if "." in key:
        table, name = key.split(".")
        if value is None:
            del data[table][name]
        else:
            data[table][name] = value
    elif value is None:
        del data[key]
    else:
        data[key] = value
    return data


# template values read without rules

@pytest.mark.parametrize("key, value", [
    ("bit_direction", "x"),
    ("bit_direction", "z"),
    ("rule_set", "nokit"),
    ("power_clock.layer", "met4"),
    ("rails.layer", "met2"),
    ("rails.vss", "top"),
    ("rails.vdd", "bottom"),
    ("routing.met2_offset_um", 0.235),
    ("routing.met2_pitch_um", 0.4625),
    ("slice.width_grid_um", 0.69),
    ("pitch_um", -4.14),
    ("pitch_um", "4.14"),
    ("power_clock.width_um", True),
    ("rails.spare", 1),
    ("spare", 1),
    ("routing", None),
    ("stacks", {"mixed": "buf"}),
])
def test_template_value_is_refused_by_name(template, tmp_path, key, value):
    path = write_template(changed(template, key, value), tmp_path / "changed.toml")

    with pytest.raises(DrawError) as error:
        load_template(path)
    assert key.split(".")[-1] in str(error.value)


def test_bit_direction_x_names_the_missing_rotation(template, tmp_path):
    path = write_template(changed(template, "bit_direction", "x"), tmp_path / "x.toml")
    with pytest.raises(DrawError, match="rotation"):
        load_template(path)


def test_source_template_is_read_back_unchanged(template, tmp_path):
    assert load_template(write_template(template, tmp_path / "same.toml")) == template


# rail width

def rail_limits(tables, template):
    rules = Rules(tables["min_sc"])
    width = round(template["rails"]["width_um"] * 1000)
    low = high = width
    while True:
        try:
            Row(rules, changed(template, "rails.width_um", (low - GRID) / 1000))
        except DrawError:
            break
        low -= GRID
    while True:
        try:
            Row(rules, changed(template, "rails.width_um", (high + GRID) / 1000))
        except DrawError:
            break
        high += GRID
    return low, high


def test_rail_width_limits_come_from_the_rules(tables, template):
    table = tables["min_sc"]
    low, high = rail_limits(tables, template)
    assert low == table.rule("mcon.1", "mcon") + 2 * table.rule("met1.4", "mcon", "m1")

    # the li rail meets the li over the nMOS contacts first
    row = Row(Rules(table), template)
    contact_li = row.centre(row.ndiff) - table.rule("licon.1", "ndc") // 2 - table.rule("li.5", "ndc", "li")
    assert high == contact_li - table.rule("li.3", "li", "li")


@pytest.mark.parametrize("side", ["least", "greatest"])
def test_rail_width_just_past_its_limit(tables, template, tmp_path, side):
    low, high = rail_limits(tables, template)
    limit, past = (low, low - GRID) if side == "least" else (high, high + GRID)

    at_limit = changed(template, "rails.width_um", limit / 1000)
    for name in SLICES:
        cell = slice_script(name).draw(tables["min_sc"], at_limit)
        met1 = cell.region("MET1").merged()
        rails = met1.interacting(kdb.Region(kdb.Box(0, 0, cell.width, 1)))
        rails += met1.interacting(kdb.Region(kdb.Box(0, cell.height - 1, cell.width, cell.height)))
        assert rails.count() == 2, name
        assert (met1 - rails).separation_check(rails, tables["min_sc"].rule("met1.2", "m1", "m1")).is_empty(), name

    with pytest.raises(DrawError, match="rails.width_um"):
        slice_script("buf").draw(tables["min_sc"], changed(template, "rails.width_um", past / 1000))


# power-clock track

def bare_slice(table, template):
    cell = Slice(table, template, "bare")
    cell.finish()
    return cell


@pytest.mark.parametrize("layer, rule", [("met2", "met2.1"), ("met3", "met3.1")])
def test_power_clock_width_just_past_its_limit(tables, template, layer, rule):
    table = tables["min_sc"]
    least = table.rule(rule, "m2" if layer == "met2" else "m3")
    track = changed(changed(template, "power_clock.layer", layer), "power_clock.width_um", least / 1000)

    cell = bare_slice(table, track)
    drawn = cell.region(layer.upper()).merged()
    assert drawn.bbox().width() == least
    with pytest.raises(DrawError, match="power_clock.width_um"):
        bare_slice(table, changed(track, "power_clock.width_um", (least - 2 * GRID) / 1000))


def test_power_clock_width_off_grid_edges(tables, template):
    with pytest.raises(DrawError, match="power_clock.width_um"):
        bare_slice(tables["min_sc"], changed(template, "power_clock.width_um", 0.295))


def test_power_clock_offset_just_past_the_edge(tables, template):
    table = tables["min_sc"]
    width = round(template["power_clock"]["width_um"] * 1000)
    least = width // 2 + -(-table.rule("met2.2", "m2", "m2") // 2 // GRID) * GRID

    cell = bare_slice(table, changed(template, "power_clock.offset_um", least / 1000))
    assert cell.region("MET2").bbox().left == least - width // 2
    with pytest.raises(DrawError, match="power_clock.offset_um"):
        Slice(table, changed(template, "power_clock.offset_um", (least - GRID) / 1000), "bare")


def test_power_clock_far_right_widens_the_slice(tables, template):
    table = tables["min_sc"]
    offset = 4000
    cell = bare_slice(table, changed(template, "power_clock.offset_um", offset / 1000))
    track = cell.region("MET2").bbox()
    assert track.right <= cell.width - table.rule("met2.2", "m2", "m2") // 2
    assert cell.width % round(template["slice"]["width_grid_um"] * 1000) == 0


@pytest.mark.parametrize("name", SLICES)
def test_latch_needs_its_power_clock_offset(tables, template, name):
    table = tables["min_sc"]
    offset = round(template["power_clock"]["offset_um"] * 1000)
    while True:
        try:
            slice_script(name).draw(table, changed(template, "power_clock.offset_um", (offset - GRID) / 1000))
        except DrawError as error:
            assert "power_clock.offset_um" in str(error)
            break
        offset -= GRID

    cell = slice_script(name).draw(table, changed(template, "power_clock.offset_um", offset / 1000))
    latch_source = cell.strips["p"]["contacts"][1]
    assert latch_source == (offset, "PC")


@pytest.mark.parametrize("name", SLICES)
def test_met3_power_clock_lands_through_via2(tables, template, tmp_path, name):
    table = tables["min_sc"]
    met3 = changed(template, "power_clock.layer", "met3")
    path = tmp_path / f"{name}.gds"
    slice_script(name).draw(table, met3).write(path)
    cell = Written(path, table)

    offset = round(met3["power_clock"]["offset_um"] * 1000)
    half = round(met3["power_clock"]["width_um"] * 1000) // 2
    track = kdb.Region(kdb.Box(offset - half, 0, offset + half, cell.height))
    assert (track - cell.region("MET3")).is_empty()
    assert cell.region("MET3").width_check(table.rule("met3.1", "m3")).is_empty()

    via1, via2 = cell.region("VIA1"), cell.region("VIA2")
    met2, metal3 = cell.region("MET2").merged(), cell.region("MET3").merged()
    assert not via1.is_empty() and via2.count() == via1.count()
    border = table.contact("via2").border
    for cut in via2.each():
        box = cut.bbox()
        assert box.width() == table.rule("via2.1a", "v2")
        assert (kdb.Region(box.enlarged(border, border)) - met2).is_empty()
        assert (kdb.Region(box.enlarged(table.rule("met3.4", "v2", "m3"), table.rule("met3.4", "v2", "m3")))
                - metal3).is_empty()
    for cut in via1.each():
        box = cut.bbox()
        assert (kdb.Region(box.enlarged(table.contact("via1").border, table.contact("via1").border))
                - met2).is_empty()
        assert not met2.interacting(kdb.Region(box)).interacting(via2).is_empty()
    assert cell.region("MET2").merged().interacting(track).count() == via1.count()


# li width

@pytest.mark.parametrize("name", SLICES)
def test_li_drawn_at_li_width(tables, template, name):
    widened = table_with(tables["min_sc"], {"li.1": 200})
    cell = slice_script(name).draw(widened, template)
    li = cell.region("LI").merged()
    assert li.width_check(200).is_empty()

    tracks = [cell.row.track(index) for index in range(TRACKS[name])]
    assert all(top - bottom == 200 for bottom, top in tracks)


def test_least_pitch_follows_li_width(tables, template):
    base = Rules(tables["min_sc"])
    widened = Rules(table_with(tables["min_sc"], {"li.1": 200}))
    # li.1 of 200 nm puts 15 nm of li above and below each 170 nm cut, which only the gaps between tracks feel
    for tracks in (1, 4):
        grown = pitch_limit(widened, template, tracks) - pitch_limit(base, template, tracks)
        assert grown == (tracks - 1) * 30, tracks


def test_track_keeps_li_spacing_to_the_row_contacts(tables, template):
    table = tables["min_sc"]
    row = Row(Rules(table), template)
    contact_li = table.rule("licon.1", "ndc") // 2 + table.rule("li.5", "ndc", "li")
    space = row.tracks[0][0] - (row.centre(row.ndiff) + contact_li)

    # raise li.3 to the gap the first track has now, then 5 nm past it
    same = Row(Rules(table_with(table, {"li.3": space})), template)
    assert same.tracks[0][0] - (same.centre(same.ndiff) + contact_li) >= space
    wider = Row(Rules(table_with(table, {"li.3": space + GRID})), template)
    assert wider.tracks[0][0] - (wider.centre(wider.ndiff) + contact_li) >= space + GRID
    top = wider.tracks[-1][1]
    assert (wider.centre(wider.pdiff) - contact_li) - top >= space + GRID


# nitride poly cut

@pytest.mark.parametrize("name", SLICES)
def test_npc_is_one_stripe_across_the_slice(tables, template, tmp_path, name):
    table = tables["min_sc"]
    path = tmp_path / f"{name}.gds"
    slice_script(name).draw(table, template).write(path)
    cell = Written(path, table)

    npc = cell.region("NPC").merged()
    assert npc.count() == 1 and npc[0].is_box()
    box = npc.bbox()
    assert (box.left, box.right) == (0, cell.width)

    grow = table.data["grow"]["npc"]
    poly_cuts = cell.region("CONT").interacting(cell.region("POLY")).not_interacting(cell.region("DIFF"))
    assert poly_cuts.count() > 0
    for cut in poly_cuts.each():
        assert (kdb.Region(cut.bbox().enlarged(grow, grow)) - npc).is_empty()
    assert npc.interacting(cell.region("CONT").interacting(cell.region("DIFF"))).is_empty()


@pytest.mark.parametrize("name, width", [("buf", 2300), ("pfal_and2", 5060)])
def test_slice_widths(tables, template, name, width):
    assert slice_script(name).draw(tables["min_sc"], template).width == width


# filler

def test_filler_fills_its_width(tables, template, tmp_path):
    table = tables["min_sc"]
    grid = round(template["slice"]["width_grid_um"] * 1000)
    path = tmp_path / "fill.gds"
    Filler(table, template, "fill", 2 * grid).write(path)
    cell = Written(path, table)

    assert cell.width == 2 * grid
    for layer in ("NWELL", "NSDM", "PSDM", "MET1", "LI"):
        assert cell.region(layer).bbox().width() == 2 * grid, layer
    assert cell.region("MET2").is_empty() and cell.region("POLY").is_empty()
    with pytest.raises(DrawError, match="width"):
        Filler(table, template, "fill", grid + GRID)

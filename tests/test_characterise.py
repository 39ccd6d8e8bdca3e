import itertools
import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from chmig.characterise import arcs, constraints, run, stimulus
from chmig.characterise.liberty import LibertyError, arc_tables, capacitance, constraint_table, write_liberty
from chmig.characterise.logic import Expression, LogicError, load_logic
from chmig.characterise.models import ModelError, fet_lines, full_lines
from chmig.characterise.ramp import de_bruijn, shortest_safe
from chmig.characterise.setup import (changes_covered, first_histories, parse_vectors, read_toml, signoff_cell,
                                      signoff_corner)
from chmig.characterise.spice import Bench, Corner, Run
from chmig.characterise.stimulus import FAST_EDGE, RAMP_FROM_SLEW, RAMP_PIECES, waveforms
from chmig.characterise.verilog import write_verilog
from chmig.characterise.waveform import MeasureError, Waveform, edge, read_wrdata

CASES = ROOT / "tests" / "cases" / "characterise"
SIGNOFF = ROOT / "signoff" / "slices.toml"
GRID = ROOT / "benches" / "characterise.toml"
CELLS = [entry["name"] for entry in read_toml(SIGNOFF, "sign-off configuration")["cell"]]

NS, PS, FS, FF = 1e-9, 1e-12, 1e-15, 1e-15
VDD = 1.8
HIGH = {"A": 1, "A_N": 0}
LOW = {"A": 0, "A_N": 1}

# one point of the buf grid for the constraint check: the tt safe slew and the largest load
SLEW = 0.48 * NS
LOAD = 10 * FF


def slice_logic(cell):
    return load_logic(ROOT / "slices" / f"{cell.split('__')[0]}.toml", cell)


def key(pattern):
    return tuple(sorted(pattern.items()))


def raised(logic, pattern):
    return next(output for output, value in logic.evaluate(pattern).items() if value)


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    # the make target writes into build/, so the netlists go to a scratch folder instead
    folder = tmp_path_factory.mktemp("extracted")
    result = subprocess.run(["signoff", "extract", "signoff/slices.toml", "buf__source", "pfal_and2__source",
                             "--to", str(folder)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"signoff extract failed:\n{result.stdout}\n{result.stderr}")
    return folder


# models

@pytest.mark.parametrize("corner", ["tt", "ss", "sf", "fs", "ff"])
def test_fet_lines_name_only_fet_files(corner):
    lines = fet_lines(corner)
    assert all(line.startswith((".param ", ".include ")) for line in lines)
    paths = [Path(line.split(None, 1)[1]) for line in lines if line.startswith(".include")]
    assert all(path.is_absolute() and path.is_file() for path in paths)
    names = [path.name for path in paths]
    assert {f"parameters_fet_{corner}.spice", "models_global.spice", "models_fet.spice"} <= set(names)
    assert any(re.search(rf"_nfet_\w*__{corner}\.pm3\.spice$", name) for name in names)
    for name in names:
        # the global switches read the nominal resistor and capacitor parameters
        shared = re.fullmatch(rf"parameters_(fet_{corner}|res_nom|cap_nom)\.spice|models_(global|fet)\.spice", name)
        device = re.search(r"_[np]fet_", name) and re.search(rf"__({corner}\.pm3|mismatch\.corner)\.spice$", name)
        assert shared or device, f"{corner}: {name} is not a FET file of the corner"


def test_wrong_kit_fails():
    with pytest.raises(ModelError):
        fet_lines("tt", kit="nokit")
    with pytest.raises(ModelError):
        full_lines("tt", kit="nokit")


@pytest.mark.parametrize("corner", ["t", "tt_typical", "nocorner"])
def test_unknown_corner_fails(corner):
    with pytest.raises(ModelError, match="no .lib section"):
        fet_lines(corner)


SECTION = """* made-up kit
.lib tt
.param mc_switch=0
.include continuous/models_fet.spice
.include continuous/models_bjt.spice
.include corners/tt.spice
.endl tt
"""


def fake_kit(root, section=SECTION):
    combined = root / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "corners").mkdir()
    devices = root / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    devices.mkdir(parents=True)
    (combined / "continuous" / "models_fet.spice").write_text("* fets\n")
    (combined / "continuous" / "models_bjt.spice").write_text("* bipolars\n")
    (devices / "sky130_fd_pr__nfet_01v8__tt.pm3.spice").write_text("* nfet\n")
    (combined / "corners" / "tt.spice").write_text(
        '.include "../../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice"\n'
        '.include "all.spice"\n')
    (combined / "sky130.lib.spice").write_text(section)
    return combined, devices


def test_fake_kit_loads_its_fet_part(tmp_path, monkeypatch):
    combined, devices = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert fet_lines("tt") == [".param mc_switch=0",
                               f".include {(combined / 'continuous' / 'models_fet.spice').resolve()}",
                               f".include {(devices / 'sky130_fd_pr__nfet_01v8__tt.pm3.spice').resolve()}"]


def test_fake_kit_section_without_endl_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, SECTION.replace(".endl tt\n", ""))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match="no .endl"):
        fet_lines("tt")


def test_fake_kit_missing_device_file_fails(tmp_path, monkeypatch):
    _, devices = fake_kit(tmp_path)
    (devices / "sky130_fd_pr__nfet_01v8__tt.pm3.spice").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match="missing file"):
        fet_lines("tt")


def test_fake_kit_without_fet_models_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, SECTION.replace(".include continuous/models_fet.spice\n", ""))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match="no FET model"):
        fet_lines("tt")


def test_fake_kit_missing_corner_file_fails(tmp_path, monkeypatch):
    combined, _ = fake_kit(tmp_path)
    (combined / "corners" / "tt.spice").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError):
        fet_lines("tt")


def inverter_delays(folder, full_library):
    bench = Bench("inv", CASES / "inverter.spice", Corner("tt", "tt", VDD, 25), ["A"], ["Y"], folder, full_library)
    step = 2 * NS
    sources, edges = waveforms([{}, {"A": 1}, {"A": 0}, {}], ["A"], step, VDD,
                               {(1, "A"): 100 * PS, (2, "A"): 100 * PS})
    bench.add(Run(sources, {"Y": 5 * FF}, stop=4 * step, resolution=5 * PS))
    wave = bench.simulate()[0]["v:Y"]
    found = []
    for index, rising in ((1, False), (2, True)):
        middle, _ = edge(wave, index * step, (index + 1) * step, rising, rail=VDD)
        found.append(middle - (edges[(index, "A")].start + edges[(index, "A")].stop) / 2)
    return found


def test_fet_models_give_the_delay_of_the_whole_library(tmp_path):
    fet = inverter_delays(tmp_path / "fet", False)
    full = inverter_delays(tmp_path / "full", True)
    assert all(delay > 0 for delay in fet)
    assert fet == pytest.approx(full, rel=1e-3)


# waveform

def linear(rising):
    return Waveform("w", [0.0, 1 * NS, 2 * NS, 3 * NS], [0.0, 0.9, 1.8, 1.8] if rising else [1.8, 0.9, 0.0, 0.0])


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_at_the_window_ends(rising):
    wave = linear(rising)
    assert wave.crossing(0.9, rising, 0.0, 1 * NS) == 1 * NS
    assert wave.crossing(0.9, rising, 1 * NS, 3 * NS) == 1 * NS
    assert wave.crossing(0.45 if rising else 1.35, rising, 0.0, 3 * NS) == pytest.approx(0.5 * NS)
    with pytest.raises(MeasureError):
        wave.crossing(0.9, rising, 0.0, 1 * NS - FS)
    with pytest.raises(MeasureError):
        wave.crossing(0.9, rising, 1 * NS + FS, 3 * NS)
    with pytest.raises(MeasureError):
        wave.crossing(0.9, not rising, 0.0, 3 * NS)


def test_edge_falls_to_a_residual():
    # a fast fall to 0.5 V, then a slow sink to 0.3 V by the settled time
    wave = Waveform("y", [0.0, 1 * NS, 2 * NS, 10 * NS], [1.8, 1.8, 0.5, 0.3])
    middle, slew = edge(wave, 0.5 * NS, 5 * NS, False, rail=VDD, settled=10 * NS)
    # 20% and 80% of the 1.5 V swing are 1.5 V and 0.6 V, on the part that falls 1.3 V/ns
    assert slew == pytest.approx(0.9 / 1.3 * NS)
    assert middle == pytest.approx((1 + 0.9 / 1.3) * NS)


@pytest.mark.parametrize("residual, reaches", [(0.899, True), (0.901, False)])
def test_edge_needs_half_the_rail(residual, reaches):
    wave = Waveform("y", [0.0, 1 * NS, 2 * NS, 10 * NS], [1.8, 1.8, residual, residual])
    if reaches:
        edge(wave, 0.5 * NS, 5 * NS, False, rail=VDD)
    else:
        with pytest.raises(MeasureError):
            edge(wave, 0.5 * NS, 5 * NS, False, rail=VDD)


def test_edge_without_a_swing_fails():
    flat = Waveform("y", [0.0, 10 * NS], [0.2, 0.2])
    with pytest.raises(MeasureError):
        edge(flat, 0.0, 10 * NS, True, rail=VDD)
    with pytest.raises(MeasureError):
        edge(linear(False), 0.0, 3 * NS, True, rail=VDD)


NAMES = ["v:A", "v:Y"]


def test_wrdata_repeated_time_keeps_the_later_value():
    waves = read_wrdata(CASES / "wrdata" / "repeated.txt", NAMES)
    assert waves["v:A"].times == [0.0, 1 * NS, 2 * NS]
    assert waves["v:A"].values == [0.0, 0.7, 1.8]
    assert waves["v:Y"].values == [1.8, 1.1, 0.0]


@pytest.mark.parametrize("name, message", [("missing.txt", "no data"), ("columns.txt", ":2: 2 columns"),
                                           ("garbled.txt", ":2: not a number"),
                                           ("backwards.txt", ":3: time goes back")])
def test_wrdata_refuses_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / "wrdata" / name, NAMES)


def test_wrdata_refuses_a_single_point(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(" 0.0 0.0 1.8\n")
    with pytest.raises(MeasureError, match="fewer than two"):
        read_wrdata(path, NAMES)


def test_wrdata_refuses_nan():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata" / "nan.txt", NAMES)


# logic

PRECEDENCE = [
    ("!A & B", lambda a, b, c: (not a) and b),
    ("A | B & C", lambda a, b, c: a or (b and c)),
    ("A & B | C", lambda a, b, c: (a and b) or c),
    ("A ^ B & C", lambda a, b, c: (a ^ b) and c),
    ("A & B ^ C", lambda a, b, c: a and (b ^ c)),
    ("A | B ^ C", lambda a, b, c: a or (b ^ c)),
    ("A ^ B | C", lambda a, b, c: (a ^ b) or c),
    ("!A ^ B", lambda a, b, c: (not a) ^ b),
    ("!(A | B) & C", lambda a, b, c: (not (a or b)) and c),
    ("!!A | B & !C ^ 1", lambda a, b, c: a or (b and ((not c) ^ 1))),
]


@pytest.mark.parametrize("text, reference", PRECEDENCE)
def test_expression_precedence(text, reference):
    function = Expression(text)
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert function({"A": a, "B": b, "C": c}) == int(bool(reference(a, b, c))), (text, a, b, c)


@pytest.mark.parametrize("text", ["A + B", "A * B", "A ~ B", "A' & B", "A & 2", "(A & B", "A & B)", "((A)",
                                  "A &", "!", "", "A B", "()"])
def test_expression_refuses(text):
    with pytest.raises(LogicError):
        Expression(text)


def test_committed_logic_loads():
    buf = slice_logic("buf__source")
    assert buf.inputs == ["A", "A_N"]
    assert [buf.evaluate(pattern) for pattern in buf.patterns()] == [{"Y": 1, "Y_N": 0}, {"Y": 0, "Y_N": 1}]
    pfal = slice_logic("pfal_and2__source")
    assert len(pfal.patterns()) == 4
    for pattern in pfal.patterns():
        assert pfal.evaluate(pattern)["Y"] == (pattern["A"] and pattern["B"])


@pytest.mark.parametrize("name, message", [("not_complementary.toml", "not complementary for A=1 A_N=0 B=0 B_N=1"),
                                           ("unknown_rail.toml", "reads C"), ("rail_twice.toml", "named twice"),
                                           ("garbled.toml", "not a logic description"),
                                           ("missing.toml", "no logic description")])
def test_load_logic_refuses(name, message):
    with pytest.raises(LogicError, match=message):
        load_logic(CASES / "logic" / name, "cell")


# setup

@pytest.mark.parametrize("cell", CELLS)
def test_committed_vectors_parse(cell):
    cycles = parse_vectors(signoff_cell(SIGNOFF, cell).vectors, slice_logic(cell))
    assert len(cycles) > 1
    assert not cycles[0][1] and all(judged for _, judged in cycles[1:])


def test_vectors_up_to_the_limits_parse():
    buf = slice_logic("buf__source")
    # lowering an input while PC is high is allowed, and PC falls once both rails are low
    cycles = parse_vectors(["A=1 A_N=0", "PC=1", "A=0", "A_N=0", "PC=0", "A=0 A_N=1", "? PC=1"], buf)
    assert cycles == [(HIGH, True), (LOW, False)]
    pfal = slice_logic("pfal_and2__source")
    parse_vectors(["A=1 A_N=0 B=0 B_N=1", "PC=1", "A=0 A_N=0 B=0 B_N=0", "PC=0"], pfal)


@pytest.mark.parametrize("vectors, message", [
    (["A=0 A_N=1", "PC=1", "A=1"], "rises while PC is high"),
    (["A=1 A_N=0", "PC=1", "PC=0"], "PC falls"),
    (["A=1 A_N=0", "PC=1", "A_N=0", "PC=0"], "PC falls"),
    (["A=1 A_N=1", "PC=1"], "illegal input pattern"),
    (["PC=1"], "illegal input pattern"),
    (["A=1 A_N=0 PC=1"], "together with an input"),
    (["B=1 A_N=0"], "'B=1'"),
    (["a=1 A_N=0"], "'a=1'"),
    (["A=2 A_N=0"], "'A=2'"),
    (["A1 A_N=0"], "'A1'"),
    (["A = 1"], "'A'"),
    (["A=1=0"], "'A=1=0'"),
    ([""], "sets no pin"),
    (["?"], "sets no pin"),
])
def test_parse_vectors_refuses(vectors, message):
    with pytest.raises(LogicError, match=message):
        parse_vectors(vectors, slice_logic("buf__source"))


def test_parse_vectors_refuses_pc_falling_on_one_high_rail():
    with pytest.raises(LogicError, match="PC falls"):
        parse_vectors(["A=1 A_N=0 B=0 B_N=1", "PC=1", "A=0 A_N=0 B=0", "PC=0"], slice_logic("pfal_and2__source"))


def test_first_histories_take_the_first_judged_cycle():
    buf = slice_logic("buf__source")
    cycles = [(HIGH, False), (HIGH, True), (LOW, False), (LOW, True), (HIGH, True)]
    assert first_histories(cycles, buf) == {key(HIGH): HIGH, key(LOW): LOW}
    assert first_histories([(LOW, True), (HIGH, True)], buf) == {key(LOW): None, key(HIGH): LOW}
    with pytest.raises(LogicError, match="never judge"):
        first_histories([(LOW, True), (HIGH, False), (LOW, True)], buf)


def test_changes_covered_counts_judged_cycles_only():
    cycles = [(HIGH, False), (LOW, True), (LOW, False), (HIGH, True)]
    assert changes_covered(cycles) == {(key(HIGH), key(LOW)), (key(LOW), key(HIGH))}
    assert changes_covered(cycles[:1]) == set()


def test_every_signoff_cell_has_vectors():
    assert CELLS and sorted(CELLS) == sorted(read_toml(SIGNOFF, "sign-off configuration")["library"]["cells"])


@pytest.mark.parametrize("cell", CELLS)
def test_vectors_judge_every_pattern_and_change_as_a_flip(cell):
    logic = slice_logic(cell)
    cycles = parse_vectors(signoff_cell(SIGNOFF, cell).vectors, logic)
    histories = first_histories(cycles, logic)
    patterns = logic.patterns()
    assert len(histories) == len(patterns)
    assert len(changes_covered(cycles)) == len(patterns) ** 2
    for pattern in patterns:
        before = histories[key(pattern)]
        assert before is not None and raised(logic, before) != raised(logic, pattern), pattern


# stimulus

STEP = 10 * NS


def flat(points):
    return [number for point in points for number in point]


def test_fast_edges_are_centred_on_the_vector():
    sources, edges = waveforms([{}, {"A": 1}, {"A": 0}], ["A"], STEP, VDD)
    half = FAST_EDGE / 2
    expected = [(0.0, 0.0), (STEP - half, 0.0), (STEP + half, VDD), (2 * STEP - half, VDD), (2 * STEP + half, 0.0)]
    assert flat(sources["A"]) == pytest.approx(flat(expected))
    assert edges == {}


def test_ramped_edge_starts_half_a_ramp_late():
    ramp = 2 * NS
    sources, edges = waveforms([{}, {"A": 1}, {"A": 0}], ["A"], STEP, VDD, {(1, "A"): ramp})
    pieces = [(STEP + ramp / 2 + ramp * k / RAMP_PIECES, VDD * k / RAMP_PIECES) for k in range(RAMP_PIECES + 1)]
    assert flat(sources["A"][1:RAMP_PIECES + 2]) == pytest.approx(flat(pieces))
    assert pieces[-1] == pytest.approx((STEP + 1.5 * ramp, VDD))
    assert len(sources["A"]) == RAMP_PIECES + 4
    assert (edges[(1, "A")].start, edges[(1, "A")].stop) == pytest.approx((STEP + ramp / 2, STEP + 1.5 * ramp))


@pytest.mark.parametrize("ramp, fits", [((STEP - FAST_EDGE) / 1.5 * (1 - 1e-9), True),
                                        ((STEP - FAST_EDGE) / 1.5, False),
                                        (0.0, False), (-1 * NS, False)])
def test_ramp_must_fit_in_the_step(ramp, fits):
    if fits:
        waveforms([{}, {"A": 1}, {}], ["A"], STEP, VDD, {(1, "A"): ramp})
    else:
        with pytest.raises(ValueError, match="does not fit"):
            waveforms([{}, {"A": 1}, {}], ["A"], STEP, VDD, {(1, "A"): ramp})


def test_ramp_reaching_the_next_edge_of_the_same_pin_is_refused():
    ramp = (STEP - FAST_EDGE / 4) / 1.5
    with pytest.raises(ValueError, match="does not fit"):
        waveforms([{}, {"A": 1}, {"A": 0}], ["A"], STEP, VDD, {(1, "A"): ramp})


@pytest.mark.parametrize("ramps", [{(1, "A"): 1 * NS}, {(2, "A"): 1 * NS}, {(0, "B"): 1 * NS}, {(5, "A"): 1 * NS}])
def test_ramp_needs_a_change_of_the_pin(ramps):
    with pytest.raises(ValueError, match="does not change"):
        waveforms([{}, {"A": 0, "B": 1}, {"B": 0}], ["A", "B"], STEP, VDD, ramps)


@pytest.mark.parametrize("vectors", [[{}, {"C": 1}], [{}, {"A": 2}]])
def test_waveforms_refuse_bad_vectors(vectors):
    with pytest.raises(ValueError):
        waveforms(vectors, ["A"], STEP, VDD)


# constraints

OFFSETS = [-30, -20, -10, 0, 10, 20, 30]


@pytest.mark.parametrize("change", range(1, len(OFFSETS)))
def test_boundary_follows_the_change(change):
    setup = [(offset, index < change) for index, offset in enumerate(OFFSETS)]
    hold = [(offset, index >= change) for index, offset in enumerate(OFFSETS)]
    expected = (OFFSETS[change - 1], OFFSETS[change])
    assert constraints.boundary(setup, "setup") == expected
    assert constraints.boundary(hold, "hold") == expected
    assert constraints.boundary(list(reversed(setup)), "setup") == expected
    assert constraints.boundary(list(reversed(hold)), "hold") == expected


def test_boundary_takes_the_first_failure_from_the_working_end():
    setup = list(zip(OFFSETS, [True, True, False, True, False, False, False]))
    hold = list(zip(OFFSETS, [False, False, False, True, False, True, True]))
    assert constraints.boundary(setup, "setup") == (-20, -10)
    assert constraints.boundary(hold, "hold") == (10, 20)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("works", [[True] * 7, [False] * 7])
def test_boundary_refuses_ends_that_agree(kind, works):
    with pytest.raises(ValueError, match="undecided"):
        constraints.boundary(list(zip(OFFSETS, works)), kind)


def test_boundary_refuses_the_wrong_side():
    setup_shape = list(zip(OFFSETS, [True, True, True, False, False, False, False]))
    with pytest.raises(ValueError, match="undecided"):
        constraints.boundary(setup_shape, "hold")
    with pytest.raises(ValueError, match="undecided"):
        constraints.boundary([(offset, not works) for offset, works in setup_shape], "setup")
    with pytest.raises(ValueError):
        constraints.boundary(setup_shape, "recovery")


@pytest.mark.parametrize("results", [[], [(0, True)]])
def test_boundary_needs_two_offsets(results):
    with pytest.raises(ValueError, match="fewer than two"):
        constraints.boundary(results, "setup")


def pwl_edges(points, vdd):
    """Start, half-rail time and end of each change of a pwl source, in ns; a ramp drawn
    in several pieces is one change."""
    found = []
    index = 0
    while index < len(points) - 1:
        rising = points[index + 1][1] > points[index][1]
        end = index
        while end < len(points) - 1 and points[end + 1][1] != points[end][1] and \
                (points[end + 1][1] > points[end][1]) == rising:
            end += 1
        if end == index:
            index += 1
            continue
        times, values = zip(*points[index:end + 1])
        (middle,) = half_rail(times, values, rising, vdd)
        found.append((times[0] / NS, middle / NS, times[-1] / NS, "rise" if rising else "fall"))
        index = end
    return found


def same_edges(found, expected):
    senses = [edge[3] for edge in found] == [edge[3] for edge in expected]
    return senses and flat(edge[:3] for edge in found) == pytest.approx(flat(edge[:3] for edge in expected), abs=1e-6)


# a buf flip from A=0 to A=1 with a 10 ns step and a 1.2 ns PC ramp: vector 5 raises PC from
# 50 + 0.6 ns to 50 + 1.8 ns, and every fast edge spans 1/24 ns either side of its vector time
HALF = 1 / 24
PC_EDGES = [(10 - HALF, 10, 10 + HALF, "rise"), (30 - HALF, 30, 30 + HALF, "fall"), (50.6, 51.2, 51.8, "rise"),
            (70 - HALF, 70, 70 + HALF, "fall")]
A_N_EDGES = [(20 - HALF, 20, 20 + HALF, "fall")]


@pytest.mark.parametrize("kind, offset, a_edges", [
    # the data rise is moved to 51.2 - 2 ns and falls with the inputs at vector 6
    ("setup", -2 * NS, [(49.2 - HALF, 49.2, 49.2 + HALF, "rise"), (60 - HALF, 60, 60 + HALF, "fall")]),
    # the data rises at vector 4 and its fall is moved to 51.2 + 3 ns
    ("hold", 3 * NS, [(40 - HALF, 40, 40 + HALF, "rise"), (54.2 - HALF, 54.2, 54.2 + HALF, "fall")]),
])
def test_constraint_sources_place_the_edges(kind, offset, a_edges):
    made = constraints.constraint_sources(slice_logic("buf__source"), LOW, HIGH, "A", offset, kind, STEP, VDD,
                                          1.2 * NS)
    assert made is not None
    sources, clock = made
    assert clock == pytest.approx(51.2 * NS, abs=FS)
    assert same_edges(pwl_edges(sources["PC"], VDD), PC_EDGES)
    assert same_edges(pwl_edges(sources["A"], VDD), a_edges)
    assert same_edges(pwl_edges(sources["A_N"], VDD), A_N_EDGES)


# with the clock at 51.2 ns, setup takes the middle of the moved rise within (35 + 1/12, 60) ns and
# hold the middle of the moved fall within (40 + 1/6, 65 + 1/12) ns, that is offsets within
# (-16.1167, 8.8) ns and (-11.0333, 13.8833) ns
@pytest.mark.parametrize("kind, offset, made", [
    ("setup", -16.116, True), ("setup", -16.118, False), ("setup", 8.799, True), ("setup", 8.801, False),
    ("hold", -11.033, True), ("hold", -11.034, False), ("hold", 13.883, True), ("hold", 13.884, False),
])
def test_constraint_sources_refuse_an_edge_outside_its_window(kind, offset, made):
    found = constraints.constraint_sources(slice_logic("buf__source"), LOW, HIGH, "A", offset * NS, kind, STEP, VDD,
                                           1.2 * NS)
    assert (found is not None) is made


def levels(y, y_n):
    return {"v:Y": Waveform("Y", [0.0, 10 * NS], [y, y]), "v:Y_N": Waveform("Y_N", [0.0, 10 * NS], [y_n, y_n])}


@pytest.mark.parametrize("pattern", [HIGH, LOW])
@pytest.mark.parametrize("high, low, right", [(0.9 * VDD + 1e-3, 0.1 * VDD - 1e-3, True),
                                              (0.9 * VDD - 1e-3, 0.0, False), (VDD, 0.1 * VDD + 1e-3, False)])
def test_settled_right_within_a_tenth_of_the_rail(pattern, high, low, right):
    buf = slice_logic("buf__source")
    wave = levels(high, low) if pattern is HIGH else levels(low, high)
    assert constraints.settled_right(wave, buf, pattern, 5 * NS, VDD) is right


def test_settled_right_refuses_nan():
    assert not constraints.settled_right(levels(math.nan, 0.0), slice_logic("buf__source"), HIGH, 5 * NS, VDD)


CLOCK = 5 * NS
SAMPLE = Run({}, {}, stop=10 * NS, resolution=10 * PS, tag={"clock": CLOCK, "ramp": 1 * NS, "sample": 9 * NS})


def flip(delay, y_n=0.0):
    rise = [0.0, CLOCK + delay - 50 * PS, CLOCK + delay + 50 * PS, 10 * NS]
    return {"v:Y": Waveform("Y", rise, [0.0, 0.0, VDD, VDD]), "v:Y_N": Waveform("Y_N", [0.0, 10 * NS], [y_n, y_n])}


# the reference delay is 200 ps, so the rise may cross half the rail up to 220 ps after the clock
@pytest.mark.parametrize("wave, expected", [(flip(219 * PS), True), (flip(221 * PS), False),
                                            (flip(100 * PS, VDD), False), (levels(VDD, 0.0), False),
                                            (levels(0.0, 0.0), False)],
                         ids=["within", "late", "wrong", "risen-before", "never-rises"])
def test_on_time_within_a_tenth_of_the_reference(wave, expected):
    assert constraints.on_time(wave, slice_logic("buf__source"), HIGH, SAMPLE, VDD, 200 * PS) is expected


# ramp

@pytest.mark.parametrize("count", [2, 3, 4])
def test_de_bruijn_covers_every_ordered_pair_once(count):
    sequence = de_bruijn(count)
    pairs = list(zip(sequence, sequence[1:]))
    assert set(sequence) == set(range(count))
    assert len(pairs) == count ** 2
    assert set(pairs) == set(itertools.product(range(count), repeat=2))


@pytest.mark.parametrize("results, safe", [
    ([(0.1, False), (0.2, True), (0.4, False), (0.8, True), (1.6, True)], 0.8),
    ([(0.1, True), (0.2, True), (0.4, True)], 0.1),
    ([(0.1, True), (0.2, True), (0.4, False)], None),
    ([(0.1, False), (0.2, False)], None),
    ([], None),
])
def test_shortest_safe(results, safe):
    assert shortest_safe(results) == safe
    assert shortest_safe(list(reversed(results))) == safe
    assert shortest_safe(results[1::2] + results[0::2]) == safe


# slew index

@pytest.mark.parametrize("quarter", [
    0.8 * NS,
    1 * PS,
    11.99 * NS / 0.6,
    12 * NS / 0.6,
    20.1 * NS,
])
def test_slew_index_rises_or_is_refused(quarter):
    try:
        slews = run.slews_from(quarter, 12 * NS)
    except run.ConfigError:
        # no 10 ps point is left between the safe slew and the last one
        assert 0.6 * quarter > 11.98 * NS
        return
    assert len(slews) == 3 and slews[0] < slews[1] < slews[2] and slews[2] == 12 * NS


# liberty

SLEWS = [0.5 * NS, 2 * NS, 12 * NS]
LOADS = [1 * FF, 3 * FF, 10 * FF]
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0}
SS = {"name": "ss", "process": "ss", "vdd": 1.6, "temp": 100.0}
KEYS = ("cell", "corner", "slews", "loads", "arcs", "capacitance", "constraints", "outputs", "inputs")


def arc(slew, load, before, pattern, output, sense, delay, transition):
    return {"slew": slew, "load": load, "before": before, "pattern": pattern, "output": output, "sense": sense,
            "delay": delay, "transition": transition}


def results(cell="buf__source", corner=TT):
    arcs, found = [], []
    for (row, slew), (column, load) in itertools.product(enumerate(SLEWS), enumerate(LOADS)):
        for number, (output, pattern, before) in enumerate((("Y", HIGH, LOW), ("Y_N", LOW, HIGH))):
            for shift, sense in enumerate(("rise", "fall")):
                delay = (100 + 10 * row + column + 500 * number + 1000 * shift) * PS
                arcs.append(arc(slew, load, before, pattern, output, sense, delay, 2 * delay))
    for slew in SLEWS:
        for pin, pattern, before in (("A", HIGH, LOW), ("A_N", LOW, HIGH)):
            found.append({"pin": pin, "kind": "setup", "slew": slew, "pattern": pattern, "before": before,
                          "value": -slew / 10})
            found.append({"pin": pin, "kind": "hold", "slew": slew, "pattern": pattern, "before": before,
                          "value": slew / 5})
    span = {"min": 1 * FF, "max": 4 * FF}
    return {"cell": cell, "corner": dict(corner), "slews": SLEWS, "loads": LOADS, "step": 50 * NS,
            "outputs": {"Y": "!A_N", "Y_N": "!A"}, "inputs": ["A", "A_N"], "arcs": arcs,
            "capacitance": {"A": span, "A_N": span, "PC": {"min": 4 * FF, "max": 9 * FF}}, "constraints": found}


def saved(folder, data, name=None):
    path = folder / f"{name or data['cell']}.{data['corner']['name']}.json"
    path.write_text(json.dumps(data))
    return path


def two_patterns():
    """Rise records of Y from two patterns, each the slower at half the points."""
    other = {"A": 1, "A_N": 0, "B": 1, "B_N": 0}
    records, slowest = [], {}
    for (row, slew), (column, load) in itertools.product(enumerate(SLEWS), enumerate(LOADS)):
        base = (100 + 10 * row + column) * PS
        first, second = (base + 5 * PS, base) if (row + column) % 2 else (base, base + 5 * PS)
        # the slower pattern has the faster transition, so a greatest transition would differ
        records.append(arc(slew, load, LOW, HIGH, "Y", "rise", first, 300 * PS - first))
        records.append(arc(slew, load, LOW, other, "Y", "rise", second, 300 * PS - second))
        slowest[(row, column)] = max(first, second)
    return {"cell": "buf__source", "slews": SLEWS, "loads": LOADS, "arcs": records}, slowest


def test_arc_tables_take_the_slowest_pattern():
    data, slowest = two_patterns()
    for records in (data["arcs"], list(reversed(data["arcs"]))):
        delays, transitions = arc_tables(dict(data, arcs=records), "Y", "rise")
        for (row, column), delay in slowest.items():
            assert delays[row][column] == delay
            assert transitions[row][column] == pytest.approx(300 * PS - delay)


def test_arc_tables_refuse_a_missing_point():
    data, _ = two_patterns()
    data["arcs"] = [record for record in data["arcs"] if record["load"] != LOADS[1] or record["slew"] != SLEWS[2]]
    with pytest.raises(LibertyError, match="no rise of Y"):
        arc_tables(data, "Y", "rise")


def test_constraint_table_takes_the_greatest():
    data = results()
    for entry in data["constraints"]:
        if entry["pin"] == "A" and entry["kind"] == "setup":
            entry["value"] = [30, 10, 20][SLEWS.index(entry["slew"])] * PS
    extra = [{"pin": "A", "kind": "setup", "slew": slew, "value": value * PS}
             for slew, value in zip(SLEWS, [20, 25, 5])]
    for found in (data["constraints"] + extra, extra + data["constraints"]):
        values = constraint_table(dict(data, constraints=found), "A", "setup")
        assert values == pytest.approx([30 * PS, 25 * PS, 20 * PS])
    with pytest.raises(LibertyError, match="no hold of B"):
        constraint_table(data, "B", "hold")


def test_capacitance_is_the_geometric_middle():
    data = results()
    assert capacitance(data, "A") == pytest.approx(2 * FF)
    assert capacitance(data, "PC") == pytest.approx(6 * FF)
    data["capacitance"]["A"] = {"min": 3 * FF, "max": 3 * FF}
    assert capacitance(data, "A") == pytest.approx(3 * FF)


@pytest.mark.parametrize("span", [{"min": 0.0, "max": 2 * FF}, {"min": 0.0, "max": 0.0},
                                  {"min": -1 * FF, "max": 2 * FF}, {"min": 3 * FF, "max": 3 * FF * (1 - 1e-9)}])
def test_capacitance_refuses_a_bad_span(span):
    data = results()
    data["capacitance"]["A"] = span
    with pytest.raises(LibertyError, match="not a positive span"):
        capacitance(data, "A")


def test_capacitance_refuses_an_unmeasured_pin():
    with pytest.raises(LibertyError, match="no capacitance"):
        capacitance(results(), "B")


def test_written_library(tmp_path):
    output = tmp_path / "chmig__tt.lib"
    name = write_liberty([saved(tmp_path, results())], [CASES / "lef" / "buf__source.lef"], output)
    text = output.read_text()
    assert name == "chmig__tt_025C_1v80"
    assert re.search(r"cell \(buf__source\) \{\s*area : 9\.5220 ;", text)
    groups = re.findall(r"ff \((\w+), (\w+)\) \{ (.*?) \}", text)
    assert len(groups) == 2
    functions = []
    for _, _, body in groups:
        attributes = dict(item.split(" : ") for item in body.rstrip(" ;").split(" ; "))
        assert attributes["clocked_on"] == '"PC"' and attributes["clear"] == '"!PC"'
        functions.append(attributes["next_state"])
    assert sorted(functions) == ['"!A"', '"!A_N"']


@pytest.mark.parametrize("order", [(TT, SS), (SS, TT)])
def test_write_liberty_refuses_two_corners(tmp_path, order):
    paths = [saved(tmp_path, results("buf__source", order[0])), saved(tmp_path, results("pfal_and2__source", order[1]))]
    with pytest.raises(LibertyError, match="characterised at"):
        write_liberty(paths, [CASES / "lef" / "buf__source.lef"], tmp_path / "out.lib")


def test_write_liberty_refuses_a_bad_lef(tmp_path):
    path = saved(tmp_path, results())
    with pytest.raises(LibertyError, match="no LEF for the cell area"):
        write_liberty([path], [tmp_path / "buf__source.lef"], tmp_path / "out.lib")
    with pytest.raises(LibertyError, match="no SIZE"):
        write_liberty([path], [CASES / "no_size" / "buf__source.lef"], tmp_path / "out.lib")
    other = tmp_path / "pfal_and2__source.lef"
    other.write_text((CASES / "lef" / "buf__source.lef").read_text().replace("buf__source", "pfal_and2__source"))
    with pytest.raises(LibertyError, match="no LEF given for buf__source"):
        write_liberty([path], [other], tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()


@pytest.mark.parametrize("missing", KEYS)
def test_write_liberty_refuses_results_without_a_key(tmp_path, missing):
    data = results()
    path = saved(tmp_path, data)
    del data[missing]
    path.write_text(json.dumps(data))
    with pytest.raises(LibertyError, match=f"no '{missing}'"):
        write_liberty([path], [CASES / "lef" / "buf__source.lef"], tmp_path / "out.lib")


def test_write_liberty_refuses_garbled_or_missing_results(tmp_path):
    lef = [CASES / "lef" / "buf__source.lef"]
    with pytest.raises(LibertyError, match="not characterisation results"):
        write_liberty([CASES / "garbled.json"], lef, tmp_path / "out.lib")
    with pytest.raises(LibertyError, match="no characterisation results"):
        write_liberty([tmp_path / "missing.json"], lef, tmp_path / "out.lib")
    with pytest.raises(LibertyError):
        write_liberty([], lef, tmp_path / "out.lib")


# verilog

def test_written_verilog(tmp_path):
    data = results()
    # a slower second pattern at the middle point only
    middle = [record for record in data["arcs"] if record["slew"] == SLEWS[1] and record["load"] == LOADS[1]
              and record["output"] == "Y"]
    for record in middle:
        data["arcs"].append(dict(record, before=HIGH, delay=record["delay"] + 7 * PS))
    output = tmp_path / "buf__source.v"
    write_verilog(saved(tmp_path, data), output)
    text = output.read_text()
    assert "module buf__source (A, A_N, Y, Y_N, PC, VDD, VSS);" in text
    assert "state_y <= ~A_N;" in text and "state_y_n <= ~A;" in text and "!" not in text
    # the middle entries: slew 2 ns and 3 fF, that is row 1 and column 1
    assert "(PC => Y) = (0.118, 1.118);" in text
    assert "(PC => Y_N) = (0.611, 1.611);" in text
    assert "$setuphold(posedge PC, posedge A, -0.200, 0.000);" in text
    assert "$setuphold(posedge PC, negedge A, 0.000, 0.400);" in text


def test_write_verilog_refuses_garbled_results(tmp_path):
    with pytest.raises(LibertyError):
        write_verilog(CASES / "garbled.json", tmp_path / "out.v")
    assert not (tmp_path / "out.v").exists()


# figures that the sign-off does not simulate

def simulated(folder, index):
    """Columns of one run as ngspice wrote them, named by the deck's wrdata line."""
    deck = (folder / "bench.sp").read_text()
    named = re.search(rf"^wrdata run{index}\.txt (.+)$", deck, re.MULTILINE)
    assert named, f"no wrdata line for run {index}"
    signals = named.group(1).split()
    rows = [[float(field) for field in line.split()]
            for line in (folder / f"run{index}.txt").read_text().splitlines() if line.strip()]
    assert len(rows) > 1 and all(len(row) == len(signals) + 1 for row in rows), f"run {index}: garbled data"
    times = [row[0] for row in rows]
    return {signal: (times, [row[column] for row in rows]) for column, signal in enumerate(signals, 1)}


def half_rail(times, values, rising, vdd):
    """Every time that a sampled waveform passes half the rail in one sense."""
    level = vdd / 2
    found = []
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


@pytest.fixture(scope="module")
def buf_at_tt(extracted, tmp_path_factory):
    cell = "buf__source"
    logic = slice_logic(cell)
    config = signoff_cell(SIGNOFF, cell)
    corner = signoff_corner(SIGNOFF, "tt")
    found = run.characterise(cell, logic, extracted / f"{cell}.spice", config, corner, [SLEW], [LOAD],
                             tmp_path_factory.mktemp("buf_tt"))
    return logic, config, corner, found


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraint_works_at_its_value_and_not_30_percent_short(kind, buf_at_tt, extracted, tmp_path):
    logic, config, corner, found = buf_at_tt
    entry = next(item for item in found["constraints"] if item["pin"] == "A" and item["kind"] == kind)
    value = entry["value"]
    # offsets of the data edge from the middle of the PC rise: setup moves the rise, hold the fall
    if kind == "setup":
        limit, short = -value, -value + 0.3 * abs(value)
    else:
        limit, short = value, value - 0.3 * abs(value)

    bench = Bench("buf__source", extracted / "buf__source.spice", corner, logic.inputs + ["PC"], list(logic.outputs),
                  tmp_path)
    arguments = (logic, entry["before"], entry["pattern"])
    reference = constraints.reference_run(bench, *arguments, SLEW, LOAD, config.step, corner.vdd)
    runs = constraints.constraint_runs(bench, *arguments, "A", kind, SLEW, LOAD, config.step, corner.vdd,
                                       [limit, short])
    assert len(runs) == 2
    waves = bench.simulate()

    delay = constraints.delay(waves[reference], logic, entry["pattern"], bench.runs[reference], corner.vdd)
    assert delay is not None
    works = [constraints.on_time(waves[index], logic, entry["pattern"], bench.runs[index], corner.vdd, delay)
             for index in runs]
    assert works == [True, False], f"{kind} {value * 1e12:.1f} ps"

    # the edges are ideal pwl sources with their corners on simulator breakpoints, so the crossings
    # come out to the femtosecond digits that wrdata prints; 2 ps is a sixth of the search's last
    # bracket and far below half the PC ramp (400 ps), the size of a wrong reference point
    gaps = []
    for index in runs:
        saved = simulated(tmp_path, index)
        (clock,) = half_rail(*saved["v(pc)"], True, corner.vdd)
        (data,) = half_rail(*saved["v(a)"], kind == "setup", corner.vdd)
        # setup is the time from the data rise to the clock, hold from the clock to the data fall
        gaps.append(clock - data if kind == "setup" else data - clock)
    assert gaps == pytest.approx([value, value - 0.3 * abs(value)], abs=2 * PS)


def test_safe_ramp_works_and_half_of_it_fails(extracted, tmp_path):
    logic = slice_logic("pfal_and2__source")
    netlist = extracted / "pfal_and2__source.spice"

    # the ss search alone on the characteriser's own grid, since ss sets the first slew of its Liberty
    settings = run.grid(GRID)
    conditions = [item for item in settings["conditions"] if item["name"] == "ss"]
    assert len(conditions) == 1
    (entry,) = run.safe_ramp("pfal_and2__source", logic, netlist, conditions, settings["quarters"],
                             settings["loads"][-1], tmp_path / "search")
    assert entry["quarter"] is not None, "no safe ramp at ss"

    condition = {"name": entry["corner"], "process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"]}
    quarter = entry["quarter"]
    found = run.safe_ramp("pfal_and2__source", logic, netlist, [condition], [quarter / 2, quarter], entry["load"],
                          tmp_path / "check")
    works = {item["quarter"]: item["works"] for item in found[0]["results"]}
    assert works == {quarter / 2: False, quarter: True}, entry["corner"]


# liberty points simulated again with a converged time step

def liberty_point(path, cell, output, sense, slew_index, load_index):
    """One delay of the written Liberty file, in seconds, with its slew and load."""
    text = Path(path).read_text()
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    block = text[start:end if end > 0 else len(text)]
    template = re.search(rf"lu_table_template \(delay_{cell}\) \{{\s*variable_1 : input_net_transition ;\s*"
                         rf"variable_2 : total_output_net_capacitance ;\s*index_1 \(\"([^\"]+)\"\) ;\s*"
                         rf"index_2 \(\"([^\"]+)\"\) ;", text)
    assert template, f"{path}: no delay template of {cell}"
    slews = [float(value) * NS for value in template.group(1).split(",")]
    loads = [float(value) * 1e-12 for value in template.group(2).split(",")]
    pin = re.search(rf"pin \({output}\) \{{\s*direction : output ;(.*?)\n    \}}", block, re.DOTALL)
    assert pin, f"{path}: no output pin {output} in {cell}"
    edge_type = "rising_edge" if sense == "rise" else "falling_edge"
    found = re.search(rf"timing_type : {edge_type} ;\s*cell_{sense} \(delay_{cell}\) \{{\s*values \((.*?)\) ;",
                      pin.group(1), re.DOTALL)
    assert found, f"{path}: no cell_{sense} of {output} in {cell}"
    rows = [[float(value) * NS for value in row.split(",")] for row in re.findall(r'"([^"]+)"', found.group(1))]
    return rows[slew_index][load_index], slews[slew_index], loads[load_index]


def simulated_arc(cell, corner_name, output, sense, slew, load, netlist, folder, largest_step=None):
    """Delay and transition of the slowest pattern of one arc at one point of the grid."""
    logic = slice_logic(cell)
    config = signoff_cell(SIGNOFF, cell)
    corner = signoff_corner(SIGNOFF, corner_name)
    histories = first_histories(parse_vectors(config.vectors, logic), logic)
    bench = Bench(cell, netlist, corner, logic.inputs + ["PC"], list(logic.outputs), folder)
    points = arcs.arc_runs(bench, logic, histories, [slew], [load], config.step, corner.vdd)
    kept = [(point, entry) for point, entry in zip(points, bench.runs)
            if point.output == output and point.sense == sense]
    assert kept, f"{cell}: no pattern gives a {sense} of {output}"
    chosen, bench.runs = (list(column) for column in zip(*kept))
    if largest_step is not None:
        for entry in bench.runs:
            entry.resolution = largest_step
    found = arcs.measure_arcs(chosen, bench.runs, bench.simulate(), config.step, corner.vdd)
    slowest = max(found, key=lambda record: record["delay"])
    return slowest["delay"], slowest["transition"]


# cell, corner, output, edge, and the slew and load index of the point
CONVERGED = [
    ("pfal_and2__source", "ss", "Y", "rise", -1, 0),
]


@pytest.mark.parametrize("cell, corner_name, output, sense, slew_index, load_index", CONVERGED)
def test_liberty_delay_matches_a_converged_run(cell, corner_name, output, sense, slew_index, load_index, extracted,
                                               tmp_path):
    table, slew, load = liberty_point(ROOT / "lib" / f"chmig__{corner_name}.lib", cell, output, sense, slew_index,
                                      load_index)
    # no step longer than a thousandth of the PC ramp, over the whole run
    delay, _ = simulated_arc(cell, corner_name, output, sense, slew, load, extracted / f"{cell}.spice", tmp_path,
                             largest_step=slew * RAMP_FROM_SLEW / 1000)
    assert abs(table - delay) <= max(0.05 * delay, 2 * PS), \
        f"Liberty {table * 1e9:.3f} ns against {delay * 1e9:.3f} ns converged"


@pytest.mark.parametrize("cell, corner_name, output, sense, slew_index, load_index", CONVERGED)
def test_twice_the_ramp_pieces_move_the_arc_by_less_than_1_percent(cell, corner_name, output, sense, slew_index,
                                                                    load_index, extracted, tmp_path, monkeypatch):
    _, slew, load = liberty_point(ROOT / "lib" / f"chmig__{corner_name}.lib", cell, output, sense, slew_index,
                                  load_index)
    found = []
    for pieces in (RAMP_PIECES, 2 * RAMP_PIECES):
        monkeypatch.setattr(stimulus, "RAMP_PIECES", pieces)
        found.append(simulated_arc(cell, corner_name, output, sense, slew, load, extracted / f"{cell}.spice",
                                   tmp_path / str(pieces)))
    (delay, transition), (finer_delay, finer_transition) = found
    assert delay == pytest.approx(finer_delay, rel=0.01)
    assert transition == pytest.approx(finer_transition, rel=0.01)

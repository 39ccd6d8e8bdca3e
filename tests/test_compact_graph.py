import itertools
import random
from collections import Counter

import klayout.db as kdb
import pytest

from chmig.compact import graph as graph_module
from chmig.compact.graph import (
    ORIGIN,
    ConstraintError,
    ConstraintGraph,
    InfeasibleError,
    OffGridError,
)
from chmig.compact.sweep import SweepError, sides, spans, visible_pairs

RULES = ("met1.1", "met1.2", "li.3", "poly.2", "licon.11", "pitch", "width")


def slot(pitch):
    graph = ConstraintGraph()
    graph.add_constraint(ORIGIN, "a.lo", 140, "met1.2")
    graph.add_constraint("a.lo", "a.hi", 140, "met1.1")
    graph.add_constraint("a.hi", "edge", 140, "met1.2")
    graph.fix("edge", pitch, "pitch")
    return graph


def meets_every_link(graph, positions):
    where = {**positions, ORIGIN: 0}
    return all(where[link.target] >= where[link.source] + link.distance for link in graph.links())


def is_cycle(links):
    return all(first.target == second.source for first, second in zip(links, links[1:] + links[:1]))


# spacing against a fixed boundary


def test_spacing_met_exactly():
    assert slot(420).solve() == {"a.lo": 140, "a.hi": 280, "edge": 420}


def test_spacing_one_step_past_boundary():
    with pytest.raises(InfeasibleError) as caught:
        slot(415).solve()
    error = caught.value
    assert error.shortfall == 5
    assert error.shortfall_um == pytest.approx(0.005)
    assert error.rules == ["met1.2", "met1.1", "met1.2", "pitch"]
    assert is_cycle(list(error.links))
    assert "short by 0.005 um: met1.2 -> met1.1 -> met1.2 -> pitch" in str(error)


def test_failed_solve_leaves_no_positions():
    graph = slot(415)
    with pytest.raises(InfeasibleError):
        graph.solve()
    with pytest.raises(InfeasibleError):
        graph.positions()


# several constraints on one pair


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_same_pair_keeps_larger_lower_bound(order):
    values = [(140, "met1.2"), (280, "met1.3b")]
    graph = ConstraintGraph()
    for number in order:
        graph.add_constraint("a", "b", *values[number])
    link = graph.link("a", "b")
    assert (link.distance, link.rule) == (280, "met1.3b")
    assert graph.solve()["b"] == 280


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_same_pair_keeps_tighter_upper_bound(order):
    values = [(300, "loose"), (200, "tight")]
    graph = ConstraintGraph()
    graph.add_constraint(ORIGIN, "a", 100, "start")
    graph.add_constraint("a", "b", 150, "width")
    for number in order:
        graph.add_upper("a", "b", *values[number])
    link = graph.link("b", "a")
    assert (link.distance, link.rule) == (-200, "tight")
    graph.add_constraint("a", "b", 200, "width")
    assert graph.solve()["b"] == 300
    graph.add_constraint("a", "b", 205, "width")
    with pytest.raises(InfeasibleError) as caught:
        graph.solve()
    assert caught.value.shortfall == 5
    assert caught.value.rules == ["width", "tight"]


# upper and lower bounds


def kept_width(upper):
    graph = ConstraintGraph()
    graph.add_constraint("w.lo", "w.hi", 420, "diff/tap.2")
    graph.add_upper("w.lo", "w.hi", upper, "kept W")
    return graph


def test_bounds_that_just_meet():
    positions = kept_width(420).solve()
    assert positions["w.hi"] - positions["w.lo"] == 420


def test_bounds_one_step_apart():
    with pytest.raises(InfeasibleError) as caught:
        kept_width(415).solve()
    assert caught.value.shortfall == 5
    assert caught.value.rules == ["diff/tap.2", "kept W"]


def test_fixed_distance():
    graph = ConstraintGraph()
    graph.add_constraint(ORIGIN, "a", 50, "start")
    graph.add_fixed("a", "b", 330, "contact pitch")
    graph.add_constraint(ORIGIN, "b", 500, "rail")
    assert graph.solve() == {"a": 170, "b": 500}


# positive cycles


def test_cycle_names_three_rules_in_order():
    graph = ConstraintGraph()
    for name in ("gate", "contact", "rail"):
        graph.add_variable(name)
    graph.add_upper("gate", "rail", 220, "pitch")
    graph.add_constraint(ORIGIN, "gate", 500, "start")
    graph.add_constraint("contact", "rail", 170, "licon.1")
    graph.add_constraint("gate", "contact", 55, "licon.11")
    with pytest.raises(InfeasibleError) as caught:
        graph.solve()
    error = caught.value
    assert error.rules == ["licon.11", "licon.1", "pitch"]
    assert [link.source for link in error.links] == ["gate", "contact", "rail"]
    assert error.shortfall == 5
    assert "licon.11 -> licon.1 -> pitch" in str(error)


def test_cycle_found_behind_a_long_feasible_row():
    graph = ConstraintGraph()
    previous = ORIGIN
    for number in range(300):
        graph.add_constraint(previous, f"x{number}", 140, "met1.2")
        previous = f"x{number}"
    graph.add_constraint("x120", "y", 200, "met1.1")
    graph.add_upper("x120", "y", 195, "kept W")
    with pytest.raises(InfeasibleError) as caught:
        graph.solve()
    assert caught.value.shortfall == 5
    assert caught.value.rules == ["met1.1", "kept W"]


# grid and garbled input


@pytest.mark.parametrize("distance", [142, 3, -7, 140.0, "140", True, None])
def test_off_grid_distance_refused(distance):
    graph = ConstraintGraph()
    with pytest.raises(OffGridError):
        graph.add_constraint("a", "b", distance, "met1.2")
    with pytest.raises(OffGridError):
        graph.add_upper("a", "b", distance, "met1.2")
    with pytest.raises(OffGridError):
        graph.fix("a", distance, "pitch")
    assert graph.variables == []


def test_off_grid_trial_refused():
    graph = slot(600)
    graph.solve()
    with pytest.raises(OffGridError):
        graph.feasible_with("a.lo", "a.hi", 172)
    with pytest.raises(OffGridError):
        graph.add_if_feasible("a.lo", "a.hi", 172, "licon.1")
    assert graph.link("a.lo", "a.hi").distance == 140


@pytest.mark.parametrize("rule", ["", "  ", None, 5])
def test_constraint_without_rule_refused(rule):
    with pytest.raises(ConstraintError):
        ConstraintGraph().add_constraint("a", "b", 140, rule)


def test_garbled_variables_refused():
    graph = ConstraintGraph()
    with pytest.raises(ConstraintError):
        graph.add_constraint("a", "a", 140, "met1.2")
    with pytest.raises(ConstraintError):
        graph.add_constraint(None, "a", 140, "met1.2")
    graph.add_constraint("a", "b", 140, "met1.2")
    with pytest.raises(ConstraintError):
        graph.feasible_with("a", "missing", 140)
    with pytest.raises(ConstraintError):
        graph.feasible_with("a", "a", 0)


# trials against the last solution


def random_system(rng):
    graph = ConstraintGraph()
    names = [f"v{number}" for number in range(rng.randint(2, 6))]
    for name in names:
        graph.add_variable(name)
    for _ in range(rng.randint(1, 10)):
        source, target = rng.sample([ORIGIN] + names, 2)
        graph.add_constraint(source, target, 5 * rng.randint(-20, 12), rng.choice(RULES))
    return graph, names


def test_feasible_with_matches_full_solve():
    rng = random.Random(130)
    outcomes = Counter()
    for case in range(1000):
        graph, names = random_system(rng)
        try:
            graph.solve()
        except InfeasibleError:
            outcomes["base infeasible"] += 1
            continue
        source, target = rng.sample([ORIGIN] + names, 2)
        distance = 5 * rng.randint(-12, 30)
        full = graph.copy()
        full.add_constraint(source, target, distance, "trial")
        try:
            expected = full.solve()
        except InfeasibleError:
            expected = None

        assert graph.feasible_with(source, target, distance) == (expected is not None), case

        trial = graph.copy()
        before = trial.link(source, target)
        verdict = trial.add_if_feasible(source, target, distance, "trial")
        if expected is None:
            outcomes["infeasible"] += 1
            assert not verdict, case
            assert verdict.shortfall > 0
            assert verdict.shortfall == sum(link.distance for link in verdict.links)
            assert verdict.links[0] == graph_module.Link(source, target, distance, "trial")
            assert is_cycle(list(verdict.links))
            assert all(trial.link(link.source, link.target) == link for link in verdict.links[1:])
            assert trial.link(source, target) == before
        else:
            outcomes["feasible"] += 1
            assert verdict, case
            assert trial.positions() == expected, case
    assert outcomes["feasible"] >= 150, outcomes
    assert outcomes["infeasible"] >= 150, outcomes


def test_trials_run_no_full_solve(monkeypatch):
    graph = slot(1000)
    graph.add_constraint("a.hi", "b.lo", 140, "met1.2")
    graph.add_constraint("b.lo", "b.hi", 140, "met1.1")
    graph.add_constraint("b.hi", "edge", 140, "met1.2")
    graph.solve()

    def refuse(*arguments):
        raise AssertionError("full Bellman-Ford during a trial")

    monkeypatch.setattr(graph_module, "_relax", refuse)
    assert graph.feasible_with("a.lo", "a.hi", 440)
    assert not graph.feasible_with("a.lo", "a.hi", 445)
    assert graph.add_if_feasible("a.lo", "a.hi", 300, "licon doubled")
    verdict = graph.add_if_feasible("b.lo", "b.hi", 300, "licon doubled")
    assert not verdict
    assert verdict.shortfall == 20
    assert verdict.shortfall_um == pytest.approx(0.02)
    assert verdict.rules == ["licon doubled", "met1.2", "pitch", "met1.2", "licon doubled", "met1.2"]
    moved = graph.positions()
    monkeypatch.undo()
    assert moved == graph.copy().solve() == {"a.lo": 140, "a.hi": 440, "b.lo": 580, "b.hi": 720, "edge": 1000}


def test_trial_after_a_breaking_edge_solves_again():
    graph = slot(700)
    graph.solve()
    graph.add_constraint("a.lo", "a.hi", 300, "licon doubled")
    assert graph.feasible_with("a.hi", "edge", 260)
    assert not graph.feasible_with("a.hi", "edge", 265)


# least displacement


def row(pitch, widths=(140, 200, 170)):
    graph = ConstraintGraph()
    previous = ORIGIN
    for number, width in enumerate(widths):
        graph.add_constraint(previous, f"b{number}.lo", 140, "met1.2")
        graph.add_fixed(f"b{number}.lo", f"b{number}.hi", width, "kept width")
        previous = f"b{number}.hi"
    graph.add_constraint(previous, "edge", 140, "met1.2")
    if pitch is not None:
        graph.fix("edge", pitch, "pitch")
    return graph


def drawn(graph):
    return {name: graph.positions()[name] for name in graph.variables}


@pytest.mark.parametrize("pitch", [1070, 1075, 1170, 2000])
def test_nearest_keeps_a_row_that_fits(pitch):
    # the row drawn at its least positions already meets any pitch it fits
    graph = row(pitch)
    at_least = {name: value for name, value in row(None).solve().items() if name != "edge"}
    placed = graph.nearest(at_least)
    assert {name: placed[name] for name in at_least} == at_least
    assert placed["edge"] == pitch


def test_nearest_shrinks_a_row_by_the_least_moves():
    # drawn for 1200 nm and fixed at 1070: b2 gives up its 130 nm of room and nothing else moves
    targets = {"b0.lo": 140, "b0.hi": 280, "b1.lo": 420, "b1.hi": 620, "b2.lo": 890, "b2.hi": 1060}
    placed = row(1070).nearest(targets)
    assert meets_every_link(row(1070), placed)
    assert {name: placed[name] for name in targets} == {**targets, "b2.lo": 760, "b2.hi": 930}


def test_nearest_refuses_infeasible_row():
    with pytest.raises(InfeasibleError):
        row(1065).nearest({"b0.lo": 140})


def brute_force(graph, names, targets, top):
    """Least cost and least optimum over every grid point from 0 to top, for a few variables."""
    best = None
    for values in itertools.product(range(0, top + 5, 5), repeat=len(names)):
        where = dict(zip(names, values))
        if not meets_every_link(graph, where):
            continue
        cost = sum(abs(where[name] - targets[name]) for name in names)
        if best is None or cost < best[0] or (cost == best[0] and values < best[1]):
            best = (cost, values)
    return best


def test_nearest_is_the_least_optimum_on_random_systems():
    rng = random.Random(132)
    checked = 0
    for case in range(300):
        graph = ConstraintGraph()
        names = [f"v{number}" for number in range(rng.randint(2, 3))]
        for name in names:
            graph.add_variable(name)
            graph.add_upper(ORIGIN, name, 60, "pitch")
        for _ in range(rng.randint(1, 5)):
            source, target = rng.sample([ORIGIN] + names, 2)
            graph.add_constraint(source, target, 5 * rng.randint(-12, 12), rng.choice(RULES))
        try:
            graph.solve()
        except InfeasibleError:
            continue
        targets = {name: 5 * rng.randint(0, 12) for name in names}
        order = list(targets.items())
        rng.shuffle(order)
        placed = graph.nearest(dict(order))
        assert meets_every_link(graph, placed), case
        cost, least = brute_force(graph, names, targets, 60)
        assert sum(abs(placed[name] - targets[name]) for name in names) == cost, case
        assert tuple(placed[name] for name in names) == least, case
        checked += 1
    assert checked >= 100


# visibility sweep


def test_sweep_pairs_only_nearest_in_a_row():
    boxes = [(x, 0, x + 140, 500) for x in range(0, 2800, 400)]
    expected = [(number, number + 1) for number in range(len(boxes) - 1)]
    assert visible_pairs(boxes, "x", 140) == expected

    order = list(range(len(boxes)))
    random.Random(132).shuffle(order)
    shuffled = [boxes[number] for number in order]
    found = {(order[first], order[second]) for first, second in visible_pairs(shuffled, "x", 140)}
    assert sorted(found) == expected

    klayout_boxes = [kdb.Box(*box) for box in boxes]
    assert visible_pairs(klayout_boxes, "x", 140) == expected
    before, after = sides(expected, len(boxes))
    assert before[0] == [] and after[0] == [1]
    assert before[3] == [2] and after[3] == [4]


def test_sweep_ignores_box_hidden_behind_another():
    far = (800, 100, 940, 300)
    near = [(0, 0, 140, 400), (400, 0, 540, 400), far]
    assert visible_pairs(near, "x", 140) == [(0, 1), (1, 2)]

    short = [(0, 0, 140, 400), (400, 0, 540, 200), far]
    assert visible_pairs(short, "x", 140) == [(0, 1), (0, 2), (1, 2)]

    touching = [(0, 0, 140, 400), (140, 0, 280, 400), far]
    assert visible_pairs(touching, "x", 140) == [(0, 1), (0, 2), (1, 2)]


@pytest.mark.parametrize("gap, seen", [(135, True), (140, False)])
def test_sweep_reach_across_axis(gap, seen):
    boxes = [(0, 0, 140, 200), (300, 200 + gap, 440, 400 + gap)]
    assert visible_pairs(boxes, "x", 140) == ([(0, 1)] if seen else [])
    turned = [(bottom, left, top, right) for left, bottom, right, top in boxes]
    assert visible_pairs(turned, "y", 140) == ([(0, 1)] if seen else [])


def test_sweep_hides_across_staggered_rows():
    lower = [(x, 0, x + 140, 200) for x in range(0, 4000, 400)]
    upper = [(x + 200, 300, x + 340, 500) for x in range(0, 4000, 400)]
    pairs = visible_pairs(lower + upper, "x", 140)
    assert len(pairs) <= 4 * len(lower)
    assert (0, len(lower) + 5) not in pairs


def brute_pairs(boxes, axis, reach):
    span = spans(boxes, axis)
    pairs = []
    for first, a in enumerate(span):
        for second, b in enumerate(span):
            if first == second or a[1] > b[0] or max(a[2], b[2]) - min(a[3], b[3]) >= reach:
                continue
            low, high = max(a[2], b[2]), min(a[3], b[3])
            if not any(
                c[0] > a[1] and c[1] < b[0] and c[2] <= low and c[3] >= high
                for third, c in enumerate(span)
                if third not in (first, second)
            ):
                pairs.append((first, second))
    return sorted(pairs)


def random_boxes(rng, count):
    boxes = []
    for _ in range(count):
        left, bottom = 5 * rng.randint(0, 200), 5 * rng.randint(0, 200)
        boxes.append((left, bottom, left + 5 * rng.randint(1, 60), bottom + 5 * rng.randint(1, 60)))
    return boxes


def test_sweep_matches_definition_on_random_boxes():
    rng = random.Random(133)
    for case in range(300):
        boxes = random_boxes(rng, rng.randint(2, 30))
        axis = rng.choice("xy")
        reach = 5 * rng.randint(0, 40)
        assert visible_pairs(boxes, axis, reach) == brute_pairs(boxes, axis, reach), case


def test_sweep_keeps_every_spacing_by_a_chain():
    rng = random.Random(134)
    for case in range(200):
        boxes = random_boxes(rng, rng.randint(2, 30))
        reach = 5 * rng.randint(1, 40)
        span = spans(boxes, "x")
        _, after = sides(visible_pairs(boxes, "x", reach), len(boxes))
        for first, a in enumerate(span):
            seen = {first}
            stack = [first]
            while stack:
                for other in after[stack.pop()]:
                    if other not in seen:
                        seen.add(other)
                        stack.append(other)
            for second, b in enumerate(span):
                if first != second and a[1] <= b[0] and max(a[2], b[2]) - min(a[3], b[3]) < reach:
                    assert second in seen, (case, first, second)


SPANS = ((0, 400), (0, 200), (200, 400), (100, 300), (0, 330))


def row_layout(count, rows=10, seed=135):
    rng = random.Random(seed)
    boxes = []
    for row in range(rows):
        x = 5 * rng.randint(0, 60)
        for _ in range(count // rows):
            width = 5 * rng.randint(28, 100)
            low, high = rng.choice(SPANS)
            boxes.append((x, row * 520 + low, x + width, row * 520 + high))
            x += width + 5 * rng.randint(28, 80)
    return boxes


def test_sweep_pairs_grow_linearly_on_rows():
    small = row_layout(1000)
    large = row_layout(4000)
    ratio_small = len(visible_pairs(small, "x", 140)) / len(small)
    ratio_large = len(visible_pairs(large, "x", 140)) / len(large)
    assert ratio_large <= 3
    assert ratio_large <= 1.1 * ratio_small


@pytest.mark.parametrize(
    "boxes, axis, reach",
    [
        ([(0, 0, 0, 100)], "x", 140),
        ([(0, 0, 100, 100), (200, 0, 300)], "x", 140),
        ([(0, 0, 100.0, 100)], "x", 140),
        ([(0, 0, 100, 100)], "z", 140),
        ([(0, 0, 100, 100)], "x", -5),
        ([(0, 0, 100, 100)], "x", 140.0),
        ([None], "x", 140),
    ],
)
def test_sweep_refuses_garbled_input(boxes, axis, reach):
    with pytest.raises(SweepError):
        visible_pairs(boxes, axis, reach)

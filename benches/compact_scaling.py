import argparse
import random
import sys
import time
from pathlib import Path

from chmig.compact.compactor import CompactError, Compactor, Shape
from chmig.compact.graph import ORIGIN, ConstraintGraph, InfeasibleError
from chmig.compact.retarget import frame_of
from chmig.compact.sweep import visible_pairs
from chmig.geometry.draw import DrawError, load_template
from chmig.rules.table import RuleError, RuleTable

ROOT = Path(__file__).resolve().parents[1]

SPACING = 140
DOUBLING = 340
ROWS = 10
ROW_PITCH = 520
SPANS = ((0, 400), (0, 200), (200, 400), (100, 300), (0, 330))


def row_layout(count, seed):
    rng = random.Random(seed)
    boxes = []
    for row in range(ROWS):
        x = 5 * rng.randint(0, 60)
        for _ in range(count // ROWS):
            width = 5 * rng.randint(28, 100)
            low, high = rng.choice(SPANS)
            boxes.append((x, row * ROW_PITCH + low, x + width, row * ROW_PITCH + high))
            x += width + 5 * rng.randint(28, 80)
    return boxes


def build(boxes, pairs, pitch=None):
    graph = ConstraintGraph()
    for number, (left, _, right, _) in enumerate(boxes):
        graph.add_constraint(ORIGIN, (number, "lo"), SPACING // 2, "boundary")
        graph.add_fixed((number, "lo"), (number, "hi"), right - left, "kept width")
        graph.add_constraint((number, "hi"), "edge", SPACING // 2, "boundary")
    for earlier, later in pairs:
        graph.add_constraint((earlier, "hi"), (later, "lo"), SPACING, "met1.2")
    if pitch is not None:
        graph.fix("edge", pitch, "pitch")
    return graph


def timed(action):
    start = time.perf_counter()
    result = action()
    return result, time.perf_counter() - start


def measure(count, trials, seed):
    boxes = row_layout(count, seed)
    pairs, sweep_time = timed(lambda: visible_pairs(boxes, "x", SPACING))
    free, build_time = timed(lambda: build(boxes, pairs))
    least, solve_time = timed(free.solve)
    extent = least["edge"]

    # fixed boundary with 5 percent room
    pitch = extent + 5 * (extent // 100)
    fixed = build(boxes, pairs, pitch)
    _, fixed_time = timed(fixed.solve)

    # the drawn places as targets: rows drawn wider than the boundary must give up their room
    targets = {}
    for number, (left, _, right, _) in enumerate(boxes):
        targets[(number, "lo")], targets[(number, "hi")] = left, right
    placed, nearest_time = timed(lambda: fixed.nearest(targets))
    moved = sum(placed[node] != value for node, value in targets.items())

    # widenings of random gaps, as the contact pass makes them
    rng = random.Random(seed + 1)
    accepted = 0
    start = time.perf_counter()
    for _ in range(trials):
        earlier, later = rng.choice(pairs)
        accepted += bool(fixed.add_if_feasible((earlier, "hi"), (later, "lo"), SPACING + DOUBLING, "licon doubled"))
    trial_time = (time.perf_counter() - start) / trials
    check = fixed.copy()
    if check.solve() != fixed.positions():
        raise SystemExit(f"{count} boxes: positions after the trials differ from a full solve")

    # one step short of the least extent
    short = build(boxes, pairs, extent - 5)
    start = time.perf_counter()
    try:
        short.solve()
    except InfeasibleError as error:
        shortfall = error.shortfall
        chain = len(error.links)
    else:
        raise SystemExit(f"{count} boxes: a boundary 5 nm short of {extent} nm was met")
    cycle_time = time.perf_counter() - start

    return {
        "boxes": len(boxes),
        "pairs": len(pairs),
        "variables": len(fixed.variables),
        "edges": fixed.graph.number_of_edges(),
        "sweep s": sweep_time,
        "build s": build_time,
        "solve s": solve_time,
        "fixed s": fixed_time,
        "nearest s": nearest_time,
        "edges moved": f"{moved}/{len(targets)}",
        "cycle s": cycle_time,
        "trial ms": 1000 * trial_time,
        "accepted": f"{accepted}/{trials}",
        "short um": f"{shortfall / 1000:.3f} ({chain} links)",
    }


# synthetic slices: chains of nfets in three rows between the rails, in nm
GATE_LENGTH = 150
GATE_WIDTH = 420
ENDCAP = 140
END_PIECE = 300
INNER_PIECE = 280
# chains drawn 280 nm apart, short of the relaxed diff/tap.3 (0.295 um), so that the solve must move them
CHAIN_GAP = 280
ROW_BOTTOMS = (800, 1900, 3000)


def slice_shapes(count, frame, seed):
    """About count rectangles: chains of one to four gates, each with its own nets, and both rails."""
    rng = random.Random(seed)
    shapes = []

    def add(kind, net, box, **extra):
        shapes.append(Shape(len(shapes), kind, net, list(box), **extra))

    cursor = [CHAIN_GAP] * len(ROW_BOTTOMS)
    chain = 0
    while len(shapes) < count - 2:
        row = chain % len(ROW_BOTTOMS)
        bottom = ROW_BOTTOMS[row]
        top = bottom + GATE_WIDTH
        x = cursor[row]
        gates = rng.randint(1, 4)
        for piece in range(gates + 1):
            length = END_PIECE if piece in (0, gates) else INNER_PIECE
            add("ndiff", f"c{chain}s{piece}", (x, bottom, x + length, top), island=chain)

            # contact, li over it, and on some pieces mcon and a met1 pad. the first cut of a
            # chain keeps licon.5c from its end, the others licon.11 from the gate before them
            cut = x + (70 if piece == 0 else 55)
            add("ndc", f"c{chain}s{piece}", (cut, bottom + 125, cut + 170, bottom + 295))
            add("li", f"c{chain}s{piece}", (cut - 10, bottom + 10, cut + 180, bottom + 410))
            if rng.random() < 0.5:
                add("mcon", f"c{chain}s{piece}", (cut, bottom + 125, cut + 170, bottom + 295))
                add("m1", f"c{chain}s{piece}", (cut - 40, bottom + 20, cut + 210, bottom + 400))
            x += length

            if piece < gates:
                add("nfet", f"c{chain}g{piece}", (x, bottom, x + GATE_LENGTH, top), device=f"M{chain}_{piece}",
                    role="x", island=chain)
                add("poly", f"c{chain}g{piece}", (x, bottom - ENDCAP, x + GATE_LENGTH, top + ENDCAP))
                x += GATE_LENGTH
        cursor[row] = x + CHAIN_GAP
        chain += 1

    width = -(-max(cursor) // frame.width_grid) * frame.width_grid
    add("m1", "VSS", (0, 0, width, frame.rail_width), role="rail")
    add("m1", "VDD", (0, frame.pitch - frame.rail_width, width, frame.pitch), role="rail")
    return shapes, (0, 0, width, frame.pitch)


class TimedCompactor(Compactor):
    """Compactor that adds up the time spent building graphs and moving shapes between solves."""

    builds = 0
    build_time = 0.0
    other_time = 0.0

    def build(self, axis, right_edge=None):
        start = time.perf_counter()
        graph = super().build(axis, right_edge)
        self.build_time += time.perf_counter() - start
        self.builds += 1
        return graph

    def apply(self, axis, positions):
        start = time.perf_counter()
        moved = super().apply(axis, positions)
        self.other_time += time.perf_counter() - start
        return moved

    def short_areas(self):
        start = time.perf_counter()
        short = super().short_areas()
        self.other_time += time.perf_counter() - start
        return short


def compact(count, table, frame, passes, seed):
    shapes, boundary = slice_shapes(count, frame, seed)
    rectangles = len(shapes)
    compactor, setup_time = timed(lambda: TimedCompactor(shapes, table, frame, boundary, max_passes=passes))
    result, run_time = timed(compactor.run)
    sizes = {axis: (nodes, edges) for axis, nodes, edges in compactor.graph_sizes}

    # the solve is what is left of the run, one x and one y solve a pass
    solve_time = run_time - compactor.build_time - compactor.other_time
    return {
        "rects": rectangles,
        "passes": result.passes,
        "x nodes": sizes["x"][0],
        "x edges": sizes["x"][1],
        "y nodes": sizes["y"][0],
        "y edges": sizes["y"][1],
        "setup s": setup_time,
        "build s": compactor.build_time,
        "solve s": solve_time,
        "other s": compactor.other_time,
        "build us/rect": 1e6 * compactor.build_time / compactor.builds / rectangles,
        "solve us/rect": 1e6 * solve_time / (2 * result.passes) / rectangles,
        "width um": f"{boundary[2] / 1000:.2f} -> {result.width / 1000:.2f}",
    }


def print_table(rows):
    columns = list(rows[0])
    cells = [[f"{row[key]:.3f}" if isinstance(row[key], float) else str(row[key]) for key in columns] for row in rows]
    widths = [max(len(key), *(len(line[number]) for line in cells)) for number, key in enumerate(columns)]
    print("  ".join(key.rjust(width) for key, width in zip(columns, widths)))
    for line in cells:
        print("  ".join(cell.rjust(width) for cell, width in zip(line, widths)))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Growth of the visibility sweep, constraint solve and slice compaction with layout size")
    parser.add_argument("--sizes", type=int, nargs="+", default=[100, 1000, 10000])
    parser.add_argument("--trials", type=int, default=200)
    parser.add_argument("--seed", type=int, default=135)
    parser.add_argument("--table", type=Path, default=ROOT / "build" / "rules" / "relaxed.json")
    parser.add_argument("--template", type=Path, default=ROOT / "templates" / "relaxed.toml")
    parser.add_argument("--passes", type=int, default=8, help="most x-then-y passes of the compactor")
    options = parser.parse_args(argv)
    if options.passes < 1:
        parser.error("--passes must be at least 1")
    if min(options.sizes) < ROWS:
        parser.error(f"every size must be at least {ROWS} boxes")

    try:
        table = RuleTable.load(options.table)
        frame = frame_of(load_template(options.template))
    except (RuleError, DrawError) as error:
        print(f"compact_scaling: {error}", file=sys.stderr)
        return 1

    print("constraint graph alone")
    print_table([measure(count, options.trials, options.seed) for count in options.sizes])
    print()
    print(f"compaction of synthetic slices under {table.name} rules")
    try:
        print_table([compact(count, table, frame, options.passes, options.seed) for count in options.sizes])
    except (CompactError, RuleError) as error:
        print(f"compact_scaling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

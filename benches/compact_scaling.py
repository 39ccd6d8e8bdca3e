import argparse
import random
import sys
import time

from chmig.compact.graph import ORIGIN, ConstraintGraph, InfeasibleError
from chmig.compact.sweep import visible_pairs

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
    _, spread_time = timed(fixed.spread)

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
        "spread s": spread_time,
        "cycle s": cycle_time,
        "trial ms": 1000 * trial_time,
        "accepted": f"{accepted}/{trials}",
        "short um": f"{shortfall / 1000:.3f} ({chain} links)",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Growth of the visibility sweep and constraint solve with layout size")
    parser.add_argument("--sizes", type=int, nargs="+", default=[100, 1000, 10000])
    parser.add_argument("--trials", type=int, default=200)
    parser.add_argument("--seed", type=int, default=135)
    options = parser.parse_args(argv)

    rows = [measure(count, options.trials, options.seed) for count in options.sizes]
    columns = list(rows[0])
    cells = [[f"{row[key]:.3f}" if isinstance(row[key], float) else str(row[key]) for key in columns] for row in rows]
    widths = [max(len(key), *(len(line[number]) for line in cells)) for number, key in enumerate(columns)]
    print("  ".join(key.rjust(width) for key, width in zip(columns, widths)))
    for line in cells:
        print("  ".join(cell.rjust(width) for cell, width in zip(line, widths)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

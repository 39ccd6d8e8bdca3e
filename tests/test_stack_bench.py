import importlib.util
import re

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "stack_fourphase.py"


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("stack_fourphase", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def high_at(source_line, time_ns):
    """Level of a trapezoid pwl source at a time, as 0, 1 or None between levels."""
    body = re.search(r"pwl\((.*)\)", source_line).group(1).split()
    points = [(float(body[i].rstrip("n")), body[i + 1]) for i in range(0, len(body), 2)]
    if time_ns >= points[-1][0]:
        return 0 if points[-1][1] == "0" else 1
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time_ns <= t1:
            return (0 if v0 == "0" else 1) if v0 == v1 else None
    return None


def test_committed_deck_is_the_generated_one(bench, tmp_path):
    path = tmp_path / "deck.sp"
    bench.main(["-o", str(path)])
    assert path.read_text() == (ROOT / "benches" / "stack_fourphase.sp").read_text()


def test_every_judged_sample_expects_the_function_of_the_driven_rails(bench):
    text = bench.deck(len(bench.PAIR_ORDER))
    sources = {line.split()[1]: line for line in text.splitlines() if line.startswith("v") and "pwl(" in line}
    measures = re.findall(r"meas tran c(\d+)b(\d)h find v\((\S+)\) at=(\S+)n", text)
    assert len(measures) == 4 * (len(bench.PAIR_ORDER) - 1)
    q = bench.QUARTER_NS
    for cycle, bit, right, sample in measures:
        cycle, bit = int(cycle), int(bit)
        # the rails hold through evaluate, a quarter before mid-hold
        evaluate = float(sample) - 1.5 * q + 0.5 * q
        _, pairs, function = bench.BITS[bit]
        values = []
        for true, complement in pairs:
            levels = (high_at(sources[f"{true}{bit}"], evaluate), high_at(sources[f"{complement}{bit}"], evaluate))
            assert sorted(levels) == [0, 1], (cycle, bit, levels)
            values.append(levels[0])
        expected_rail = f"Y{bit}" if function(*values) else f"Y_N{bit}"
        assert right == expected_rail, (cycle, bit)


@pytest.mark.parametrize("bit", [0, 1, 2, 3])
def test_every_change_of_pattern_is_judged(bench, bit):
    sequence = bench.patterns(bit, len(bench.PAIR_ORDER))
    kinds = {values for values in sequence}
    pairs = {(before, after) for before, after in zip(sequence, sequence[1:])}
    assert len(pairs) == len(kinds) ** 2


def test_wrong_rail_or_low_swing_counts(bench):
    text = bench.deck(3)
    # each sample counts once for a low right rail and once for a high wrong rail
    assert text.count("if c1b0h < 0.9 * supply") == 1
    assert text.count("if c1b0l > 0.1 * supply") == 1
    assert "let swing_pct = 100 * (high - low) / supply" in text

import importlib.util
import os
import re
import shutil
import subprocess
import tomllib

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


# the bench's pass and fail logic, run on a stub stack

VDD = 1.8
STUB_CYCLES = 3

# value of each bit's Y in the judged cycles of a three-cycle deck: cycle 1 drives AND2 (1, 0) and
# (0, 1) and buf 0, cycle 2 drives AND2 (1, 1) twice, buf 1 on bit 1 and buf 0 on bit 3
EXPECTED = {1: [0, 0, 0, 0], 2: [1, 1, 1, 0]}


def stack_ports():
    config = tomllib.loads((ROOT / "signoff" / "stacks.toml").read_text())
    return next(cell["ports"] for cell in config["cell"] if cell["name"] == "mixed__source").split()


def clean_levels():
    levels = {}
    for cycle, values in EXPECTED.items():
        for bit, value in enumerate(values):
            levels[(cycle, f"Y{bit}")] = VDD * value
            levels[(cycle, f"Y_N{bit}")] = VDD * (1 - value)
    return levels


def stub(levels):
    """mixed__source as one pwl source on each output, holding a level through each judged cycle."""
    lines = [f".subckt mixed__source {' '.join(stack_ports())}"]
    for bit in range(4):
        for output in (f"Y{bit}", f"Y_N{bit}"):
            first, second = levels[(1, output)], levels[(2, output)]
            # cycle 1 is sampled at 26 ns and cycle 2 at 42 ns, so the step at 32 ns lies between them
            lines.append(f"v{output.lower()} {output} 0 pwl(0 {first:.6f} 32n {first:.6f} 32.1n {second:.6f})")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def figures(bench, levels, folder):
    """errors and swing_pct that the deck prints with the stub in place of the stack."""
    deck = bench.deck(STUB_CYCLES).splitlines()
    # the sign-off supplies vdd and the cells; the stub has no devices, so no models are needed
    (folder / "stub.sp").write_text(stub(levels))
    (folder / "bench.sp").write_text("\n".join([deck[0], f".param vdd={VDD}", ".include stub.sp"] + deck[1:]) + "\n")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*error\b", log, re.IGNORECASE | re.MULTILINE), log
    found = {}
    for name in ("errors", "swing_pct"):
        values = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        assert len(values) == 1, f"{name} printed {len(values)} times:\n{log}"
        found[name] = float(values[0])
    return found


def test_stub_ports_are_the_stack_ports(bench):
    assert stack_ports() == bench.PORTS.split()


def test_clean_stub_passes(bench, tmp_path):
    assert figures(bench, clean_levels(), tmp_path) == {"errors": 0, "swing_pct": pytest.approx(100)}


# 90% and 10% of 1.8 V are 1.62 V and 0.18 V; the right rail of bit 1 in cycle 1 is Y_N1 and the
# wrong rail of bit 0 in cycle 2 is Y_N0
@pytest.mark.parametrize("cycle, output, level, errors", [
    (1, "Y_N1", 1.621, 0), (1, "Y_N1", 1.619, 1),
    (2, "Y_N0", 0.179, 0), (2, "Y_N0", 0.181, 1),
])
def test_one_rail_past_its_threshold_is_one_error(bench, tmp_path, cycle, output, level, errors):
    levels = clean_levels()
    levels[(cycle, output)] = level
    assert figures(bench, levels, tmp_path)["errors"] == errors


# right rails then wrong rails, in the order of the deck's samples
RIGHT = {(1, "Y_N0"): 1.75, (1, "Y_N1"): 1.77, (1, "Y_N2"): 1.78, (1, "Y_N3"): 1.79,
         (2, "Y0"): 1.76, (2, "Y1"): 1.74, (2, "Y2"): 1.73, (2, "Y_N3"): 1.795}
WRONG = {(1, "Y0"): 0.02, (1, "Y1"): 0.05, (1, "Y2"): 0.01, (1, "Y3"): 0.03,
         (2, "Y_N0"): 0.04, (2, "Y_N1"): 0.06, (2, "Y_N2"): 0.02, (2, "Y3"): 0.07}


# the lowest high level and the highest low level are put at inner samples, once each way round
@pytest.mark.parametrize("lowest, highest", [((1, "Y_N1"), (2, "Y_N1")), ((2, "Y1"), (1, "Y1"))])
def test_swing_is_the_lowest_high_less_the_highest_low(bench, tmp_path, lowest, highest):
    levels = clean_levels()
    levels.update(RIGHT)
    levels.update(WRONG)
    levels[lowest] = 1.71
    levels[highest] = 0.12
    # 100 * (1.71 - 0.12) / 1.8 = 100 * 1.59 / 1.8 = 88.333 %
    assert figures(bench, levels, tmp_path) == {"errors": 0, "swing_pct": pytest.approx(88.3333, abs=1e-3)}

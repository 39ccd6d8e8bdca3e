from chmig.characterise.spice import Run
from chmig.characterise.stimulus import FAST_EDGE, RAMP_FROM_SLEW, four_phase, waveforms
from chmig.characterise.waveform import MeasureError

POINTS = 9


# a constraint holds while the output's delay grows by no more than this share
PUSH_OUT = 0.10


def on_time(wave, logic, pattern, run, vdd, reference):
    """Right at the sample time, and the rising output crosses half the rail no later than
    the reference delay grown by PUSH_OUT."""
    if not settled_right(wave, logic, pattern, run.tag["sample"], vdd):
        return False
    found = delay(wave, logic, pattern, run, vdd)
    return found is not None and found <= reference + abs(reference) * PUSH_OUT


def settled_right(wave, logic, pattern, time, vdd):
    """Both outputs within 10% of the rail that the function gives, at one time."""
    for output, value in logic.evaluate(pattern).items():
        level = wave[f"v:{output}"].at(time)
        right = level >= 0.9 * vdd if value else level <= 0.1 * vdd
        if not right:
            return False
    return True


def constraint_sources(logic, before, pattern, pin, offset, kind, step, vdd, ramp):
    """A flip after residual with the measured PC rise ramped, and pin moved by offset.

    For setup the rail's rise is moved so that its middle lies offset after the middle of
    the PC rise; for hold its fall is moved likewise. Offsets are in seconds.
    """
    vectors = four_phase([before, pattern], logic.inputs) + [{}]
    pins = logic.inputs + ["PC"]
    sources, edges = waveforms(vectors, pins, step, vdd, {(5, "PC"): ramp})
    clock = (edges[(5, "PC")].start + edges[(5, "PC")].stop) / 2
    middle = clock + offset
    points = [point for point in sources[pin] if not 4 * step - step / 2 < point[0] < 7 * step - step / 2]
    if kind == "setup":
        # low until the moved rise, high until the vector that lowers the inputs
        edge = [(middle - FAST_EDGE / 2, 0.0), (middle + FAST_EDGE / 2, vdd),
                (6 * step - FAST_EDGE / 2, vdd), (6 * step + FAST_EDGE / 2, 0.0)]
        if not 3 * step + step / 2 < middle - FAST_EDGE < 6 * step - FAST_EDGE:
            return None
    else:
        edge = [(4 * step - FAST_EDGE / 2, 0.0), (4 * step + FAST_EDGE / 2, vdd),
                (middle - FAST_EDGE / 2, vdd), (middle + FAST_EDGE / 2, 0.0)]
        if not 4 * step + FAST_EDGE < middle - FAST_EDGE < 7 * step - step / 2:
            return None
    sources[pin] = sorted(points + edge)
    return sources, clock


def offsets(low, high, count=POINTS):
    return [low + (high - low) * index / (count - 1) for index in range(count)]


def reference_run(bench, logic, before, pattern, slew, load, step, vdd):
    """The same flip with every rail at its vector time, whose delay the constraints may push out."""
    ramp = slew * RAMP_FROM_SLEW
    vectors = four_phase([before, pattern], logic.inputs) + [{}]
    sources, edges = waveforms(vectors, logic.inputs + ["PC"], step, vdd, {(5, "PC"): ramp})
    clock = (edges[(5, "PC")].start + edges[(5, "PC")].stop) / 2
    loads = {output: load for output in logic.outputs}
    return bench.add(Run(sources, loads, stop=7 * step - step / 20, start=5 * step - step / 10,
                         resolution=min(ramp, step / 10),
                         tag={"offset": None, "sample": 7 * step - step / 10, "clock": clock, "ramp": ramp}))


def delay(wave, logic, pattern, run, vdd):
    """Delay of the rising output from the middle of the PC rise, or None when it never rises."""
    output = next(name for name, value in logic.evaluate(pattern).items() if value)
    clock = run.tag["clock"]
    try:
        return wave[f"v:{output}"].crossing(vdd / 2, True, clock - run.tag["ramp"], run.tag["sample"]) - clock
    except MeasureError:
        return None


def constraint_runs(bench, logic, before, pattern, pin, kind, slew, load, step, vdd, grid):
    ramp = slew * RAMP_FROM_SLEW
    runs = []
    for offset in grid:
        made = constraint_sources(logic, before, pattern, pin, offset, kind, step, vdd, ramp)
        if made is None:
            continue
        sources, clock = made
        loads = {output: load for output in logic.outputs}
        # judged just before PC falls, after the inputs have gone low
        runs.append(bench.add(Run(sources, loads, stop=7 * step - step / 20, start=5 * step - step / 10,
                                  resolution=min(ramp, step / 10),
                                  tag={"offset": offset, "sample": 7 * step - step / 10, "clock": clock,
                                       "ramp": ramp})))
    return runs


def boundary(results, kind):
    """The bracket at the first failure seen from the working end.

    Setup works for the earliest data rise and hold for the latest data fall; each end of
    the offsets must do what its side says, or the constraint is undecided. Scanning from
    the working end takes the first failure, so noise near the edge can only lengthen
    the constraint.
    """
    ordered = sorted(results)
    if len(ordered) < 2:
        raise ValueError(f"{kind}: fewer than two offsets, so the constraint is undecided")
    if kind == "setup":
        scan = ordered
    elif kind == "hold":
        scan = list(reversed(ordered))
    else:
        raise ValueError(f"unknown constraint kind '{kind}'")
    if not scan[0][1] or scan[-1][1]:
        raise ValueError(f"{kind}: the offsets do not span a working and a failing end, so the constraint is undecided")
    for (offset, works), (next_offset, next_works) in zip(scan, scan[1:]):
        if works and not next_works:
            return tuple(sorted((offset, next_offset)))
    raise AssertionError("unreachable")

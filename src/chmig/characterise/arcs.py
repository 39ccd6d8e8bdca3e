from dataclasses import dataclass

from chmig.characterise.spice import Run
from chmig.characterise.stimulus import FAST_EDGE, RAMP_FROM_SLEW, four_phase, waveforms
from chmig.characterise.waveform import MeasureError, edge

# the measured PC edges in a run of two cycles, the earlier pattern then the measured one
MEASURED = {"rise": 5, "fall": 7}


@dataclass
class Point:
    slew: float
    load: float
    before: dict
    pattern: dict
    output: str
    sense: str


def arc_runs(bench, logic, histories, slews, loads, step, vdd):
    """One run per grid point, pattern and edge: the pattern's earlier cycle at fast edges,
    then the pattern with only the measured PC edge ramped, as the sign-off replays it."""
    points = []
    pins = logic.inputs + ["PC"]
    for slew in slews:
        ramp = slew * RAMP_FROM_SLEW
        for load in loads:
            for pattern in logic.patterns():
                output = next(name for name, value in logic.evaluate(pattern).items() if value)
                before = histories[key(pattern)]
                cycles, shift = with_history(pattern, histories)
                for sense, index in MEASURED.items():
                    vectors = four_phase(cycles, logic.inputs) + [{}]
                    sources, _ = waveforms(vectors, pins, step, vdd, {(index - shift, "PC"): ramp})
                    # the settled level is read two ramps into the next vector
                    settled = (index - shift + 1) * step + 2 * ramp
                    bench.add(Run(sources, {output: load}, stop=settled + step / 100,
                                  start=(index - shift) * step - step / 10, resolution=min(ramp, step / 10),
                                  tag={"index": index - shift, "settled": settled}))
                    points.append(Point(slew, load, before, pattern, output, sense))
    return points


def key(pattern):
    return tuple(sorted(pattern.items()))


def with_history(pattern, histories):
    """The pattern's cycle after the cycle that came before its first judged occurrence,
    and how many vectors earlier it starts when nothing came before."""
    before = histories[key(pattern)]
    return ([before, pattern], 0) if before is not None else ([pattern], 4)


def measure_arcs(points, runs, waves, step, vdd):
    """Delay from the PC crossing half the rail and slew of the measured output edge."""
    results = []
    for point, run, wave in zip(points, runs, waves):
        index = run.tag["index"]
        window = (index * step, (index + 1) * step)
        rising = point.sense == "rise"
        try:
            clock = wave["v:PC"].crossing(vdd / 2, rising, *window)
            middle, slew = edge(wave[f"v:{point.output}"], window[0], window[1], rising, rail=vdd,
                                settled=run.tag["settled"])
        except MeasureError as error:
            raise MeasureError(f"{point.output} {point.sense} after {point.before} then {point.pattern}: {error}") from None
        results.append({"slew": point.slew, "load": point.load, "before": point.before, "pattern": point.pattern,
                        "output": point.output, "sense": point.sense, "delay": middle - clock, "transition": slew})
    return results

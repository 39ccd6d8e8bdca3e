from chmig.characterise.spice import Run
from chmig.order import de_bruijn


def trapezoid_sources(logic, patterns, quarter, vdd):
    """A four-phase pipeline clock with equal quarters and ramps that fill them.

    PC waits low, ramps up over the evaluate quarter, holds and ramps down over the
    recover quarter. Each input rail is the output of a stage one quarter earlier: it
    ramps up during the wait, holds through evaluate and ramps down during the hold.
    """
    period = 4 * quarter
    pc = [(0.0, 0.0)]
    rails = {rail: [(0.0, 0.0)] for rail in logic.inputs}
    samples = []
    for index, pattern in enumerate(patterns):
        start = index * period
        pc += [(start + quarter, 0.0), (start + 2 * quarter, vdd), (start + 3 * quarter, vdd), (start + period, 0.0)]
        for rail in logic.inputs:
            if pattern[rail]:
                rails[rail] += [(start, 0.0), (start + quarter, vdd), (start + 2 * quarter, vdd),
                                (start + 3 * quarter, 0.0)]
        samples.append(start + 2.5 * quarter)
    sources = dict(rails)
    sources["PC"] = pc
    return sources, samples, len(patterns) * period


def ramp_runs(bench, logic, quarters, load, vdd):
    """One run per quarter over a sequence in which every pattern follows every other."""
    order = [logic.patterns()[index] for index in de_bruijn(len(logic.patterns()))]
    runs = []
    for quarter in quarters:
        sources, samples, stop = trapezoid_sources(logic, order, quarter, vdd)
        loads = {output: load for output in logic.outputs}
        runs.append(bench.add(Run(sources, loads, stop=stop, resolution=quarter / 20,
                                  tag={"quarter": quarter, "samples": samples, "patterns": order})))
    return runs


def shortest_safe(results):
    """The shortest quarter from which every longer one settles right, or None."""
    ordered = sorted(results)
    safe = None
    for quarter, works in reversed(ordered):
        if not works:
            break
        safe = quarter
    return safe

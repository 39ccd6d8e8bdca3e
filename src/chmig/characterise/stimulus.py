from dataclasses import dataclass

# the sign-off's logic and arcs benches switch every unmeasured pin in 83 ps
FAST_EDGE = 1e-9 / 12

RAMP_FROM_SLEW = 1 / 0.6

# ngspice ends a time step at every corner of a pwl source, so a measured ramp drawn in
# this many straight pieces takes no step longer than this share of it
RAMP_PIECES = 40

PHASES = ("inputs", "evaluate", "release", "recover")


@dataclass
class Edge:
    start: float
    stop: float


def four_phase(patterns, inputs):
    """Vectors of a four-phase sequence: inputs rise while PC is low, PC rises, the
    inputs fall back while PC is high, and PC falls."""
    vectors = []
    for pattern in patterns:
        vectors.append({rail: pattern[rail] for rail in inputs})
        vectors.append({"PC": 1})
        vectors.append({rail: 0 for rail in inputs})
        vectors.append({"PC": 0})
    return vectors


def waveforms(vectors, pins, step, vdd, ramps=None):
    """Piecewise-linear sources for a vector sequence, one vector each step.

    Vector k takes effect at k * step. A pin that changes there moves in FAST_EDGE,
    centred on that time, unless ramps names (k, pin): that edge starts half a ramp
    later and lasts the whole ramp, as the sign-off places a measured edge, and is
    drawn as RAMP_PIECES equal straight pieces.
    Returns the sources and, for each ramped edge, its start and stop.
    """
    ramps = ramps or {}
    levels = {pin: 0 for pin in pins}
    points = {pin: [(0.0, 0.0)] for pin in pins}
    edges = {}
    for index, vector in enumerate(vectors):
        unknown = set(vector) - set(pins)
        if unknown:
            raise ValueError(f"vector {index} sets unknown pins {', '.join(sorted(unknown))}")
        time = index * step
        for pin, value in vector.items():
            if value not in (0, 1):
                raise ValueError(f"vector {index}: {pin}={value} is not 0 or 1")
            if value == levels[pin]:
                continue
            if index == 0:
                points[pin] = [(0.0, value * vdd)]
            elif (index, pin) in ramps:
                ramp = ramps[(index, pin)]
                if ramp <= 0 or time + 1.5 * ramp >= (index + 1) * step - FAST_EDGE:
                    raise ValueError(f"a ramp of {ramp:.3e} s does not fit in a step of {step:.3e} s")
                start, stop = time + ramp / 2, time + 1.5 * ramp
                low, high = levels[pin] * vdd, value * vdd
                points[pin] += [(start + ramp * k / RAMP_PIECES, low + (high - low) * k / RAMP_PIECES)
                                for k in range(RAMP_PIECES)]
                points[pin].append((stop, high))
                edges[(index, pin)] = Edge(start, stop)
            else:
                points[pin] += [(time - FAST_EDGE / 2, levels[pin] * vdd), (time + FAST_EDGE / 2, value * vdd)]
            levels[pin] = value
    for (index, pin) in ramps:
        if (index, pin) not in edges:
            raise ValueError(f"vector {index} does not change {pin}, so it has no edge to ramp")
    return points, edges

import math
from numbers import Integral

AXES = {"x": (0, 2, 1, 3), "y": (1, 3, 0, 2)}


class SweepError(Exception):
    pass


def _corners(box, number):
    if all(hasattr(box, side) for side in ("left", "bottom", "right", "top")):
        corners = (box.left, box.bottom, box.right, box.top)
    else:
        try:
            corners = tuple(box)
        except TypeError:
            raise SweepError(f"box {number}: {box!r} is not a rectangle") from None
    if len(corners) != 4 or any(isinstance(value, bool) or not isinstance(value, Integral) for value in corners):
        raise SweepError(f"box {number}: {box!r} is not four whole nm values (left, bottom, right, top)")
    left, bottom, right, top = corners
    if left >= right or bottom >= top:
        raise SweepError(f"box {number}: {box!r} has no area")
    return corners


def spans(boxes, axis):
    """(low, high) along the axis and (low, high) across it, for every box."""
    if axis not in AXES:
        raise SweepError(f"axis must be x or y, not {axis!r}")
    low, high, across_low, across_high = AXES[axis]
    result = []
    for number, box in enumerate(boxes):
        corners = _corners(box, number)
        result.append((corners[low], corners[high], corners[across_low], corners[across_high]))
    return result


def visible_pairs(boxes, axis, reach):
    """Pairs (i, j) of boxes that see each other along the axis, box i before box j.

    Two boxes, the first ending at or before the second starts, see each other when their
    spans across the axis overlap or lie less than reach apart, and no third box lies
    strictly between them whose span covers their window. Every span is widened by half
    the reach at both ends, and the window is the overlap of the two widened spans. A third
    box, widened too, covers it exactly when it reaches from the higher of the two low ends
    to the lower of the two high ends. Boxes that overlap along the axis are not paired.
    """
    if isinstance(reach, bool) or not isinstance(reach, Integral) or reach < 0:
        raise SweepError(f"reach must be a whole number of nm, at least 0, not {reach!r}")
    span = spans(boxes, axis)
    count = len(span)
    starts = sorted(range(count), key=lambda number: (span[number][0], number))
    ends = sorted(range(count), key=lambda number: (span[number][1], number))

    # boxes already passed, each with the end of the nearest later box that hides it from
    # everything beyond that end, filed by their span across the axis
    size = max(reach, 500)
    buckets = {}
    passed = 0
    pairs = []

    def alive_within(first, last, start):
        found = {}
        for cell in range(first // size, last // size + 1):
            bucket = buckets.get(cell)
            if not bucket:
                continue
            bucket[:] = [entry for entry in bucket if entry[1] >= start]
            for entry in bucket:
                found[entry[0]] = entry
        return found.values()

    for later in starts:
        start, _, low, high = span[later]
        while passed < count and span[ends[passed]][1] <= start:
            entering = ends[passed]
            enter_start, enter_end, enter_low, enter_high = span[entering]
            for entry in alive_within(enter_low, enter_high, -math.inf):
                other = span[entry[0]]
                if other[1] < enter_start and enter_low <= other[2] and enter_high >= other[3]:
                    entry[1] = min(entry[1], enter_end)
            entry = [entering, math.inf]
            for cell in range(enter_low // size, enter_high // size + 1):
                buckets.setdefault(cell, []).append(entry)
            passed += 1

        # a box that hides a pair lies within reach of both, so only near boxes can. one
        # that touches either box of the pair hides nothing, because touching shapes are
        # joined by a connection constraint and not held at spacing
        near = [entry[0] for entry in alive_within(low - reach, high + reach, start)
                if max(low, span[entry[0]][2]) - min(high, span[entry[0]][3]) < reach]
        near.sort(key=lambda number: -span[number][0])
        for earlier in near:
            first = span[earlier]
            window_low = max(low, first[2])
            window_high = min(high, first[3])
            for third in near:
                other = span[third]
                if other[0] <= first[1]:
                    pairs.append((earlier, later))
                    break
                if other[1] < start and other[2] <= window_low and other[3] >= window_high:
                    break
            else:
                pairs.append((earlier, later))
    pairs.sort()
    return pairs


def sides(pairs, count):
    """The visible neighbours of each box, before it and after it along the axis."""
    before = [[] for _ in range(count)]
    after = [[] for _ in range(count)]
    for earlier, later in pairs:
        after[earlier].append(later)
        before[later].append(earlier)
    return before, after

from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb

from chmig.compact.graph import GRID, ConstraintGraph, InfeasibleError, Verdict, chain_text
from chmig.compact.rulebook import (ACTIVE, CROSS_SPACINGS, CUT_GROUPS, CUTS, DIFFUSION, ENCLOSURES, LAYER_GROUP,
                                    LICON, RuleBook)
from chmig.compact.sweep import visible_pairs
from chmig.geometry.draw import snap_up

LAYER_KINDS = {"POLY": "poly", "LI": "li", "MCON": "mcon", "MET1": "m1", "VIA1": "via1", "MET2": "m2",
               "VIA2": "via2", "MET3": "m3", "NWELL": "nwell"}
KIND_LAYERS = {"ndiff": "DIFF", "pdiff": "DIFF", "nfet": "DIFF", "pfet": "DIFF", "psd": "TAP", "nsd": "TAP"} | {
    kind: "CONT" for kind in LICON} | {kind: layer for layer, kind in LAYER_KINDS.items()}

AXES = {"x": (0, 2, 1, 3), "y": (1, 3, 0, 2)}
LOW, HIGH = "lo", "hi"
EDGE_LOW, EDGE_HIGH = "edge lo", "edge hi"

# width grid steps a slice may grow by to land its pins, and met2 tracks tried for them in all
WIDTH_STEPS = 2
PIN_TRIALS = 200


class CompactError(Exception):
    """A slice that cannot be compacted; infeasible holds the positive cycle when there is one."""

    def __init__(self, message, infeasible=None):
        super().__init__(message)
        self.infeasible = infeasible


@dataclass
class Shape:
    number: int
    kind: str
    net: str
    box: list
    device: str = None
    role: str = None
    island: int = None

    def span(self, axis):
        low, high, _, _ = AXES[axis]
        return self.box[low], self.box[high]

    def across(self, axis):
        _, _, low, high = AXES[axis]
        return self.box[low], self.box[high]


@dataclass
class Frame:
    """What the target template fixes: pitch, power-clock track, rails, grids and row.

    row maps (kind, net, side) of each part that every slice draws from its left edge to its
    right one to the height of its inner edge, so that any two slices abut; with row None,
    such parts are left to the solve.
    """

    pitch: int
    width_grid: int
    pc_layer: str
    pc_x: int
    pc_width: int
    rail_width: int
    met2_pitch: int
    met2_offset: int
    row: dict = None


@dataclass
class Change:
    device: str
    rule: str
    before: int
    after: int


@dataclass
class Result:
    shapes: list
    width: int
    height: int
    changes: list
    passes: int
    graph_sizes: list = field(default_factory=list)


def gap(first, second):
    """Distance between two spans, negative where they overlap."""
    return max(first[0], second[0]) - min(first[1], second[1])


def touches(first, second):
    """Shapes that overlap or share a stretch of edge."""
    return all(gap(first.span(axis), second.span(axis)) <= 0 for axis in "xy") and not (
        gap(first.span("x"), second.span("x")) == 0 and gap(first.span("y"), second.span("y")) == 0)


def contains(outer, inner):
    return (outer.box[0] <= inner.box[0] and outer.box[1] <= inner.box[1]
            and outer.box[2] >= inner.box[2] and outer.box[3] >= inner.box[3])


def near_pairs(shapes, reach):
    """Pairs of shapes whose boxes lie at most reach apart on both axes, by a bucket grid."""
    size = max(1000, 2 * reach)
    buckets = defaultdict(list)
    for shape in shapes:
        left, bottom, right, top = shape.box
        for column in range((left - reach) // size, (right + reach) // size + 1):
            for row in range((bottom - reach) // size, (top + reach) // size + 1):
                buckets[column, row].append(shape)
    seen = set()
    for members in buckets.values():
        for position, first in enumerate(members):
            for second in members[position + 1:]:
                key = (min(first.number, second.number), max(first.number, second.number))
                if key in seen:
                    continue
                if gap(first.span("x"), second.span("x")) <= reach and gap(first.span("y"), second.span("y")) <= reach:
                    seen.add(key)
                    yield (first, second) if first.number < second.number else (second, first)


class Compactor:
    """Per-axis compaction of one slice under a target rule table.

    Each shape edge is a variable of a ConstraintGraph; x is solved first and then y, and the
    pair is repeated until nothing moves or max_passes is reached.
    """

    def __init__(self, shapes, table, frame, boundary, max_passes=8):
        self.shapes = shapes
        self.boundary = tuple(boundary)
        self.check_shapes()
        self.rules = RuleBook(table)
        self.frame = frame
        self.max_passes = max_passes
        self.extent = {}
        self.changes = []
        self.by_kind = defaultdict(list)
        for shape in shapes:
            self.by_kind[shape.kind].append(shape)
        self.gates = [shape for shape in shapes if shape.device]
        self.size_devices()
        self.choose_enclosures()
        self.sides_of_power_clock()
        self.add_access()

    def check_shapes(self):
        for shape in [None] + self.shapes:
            box = self.boundary if shape is None else shape.box
            what = "boundary" if shape is None else f"{shape.kind} shape {shape.number}"
            if len(box) != 4 or any(isinstance(value, bool) or not isinstance(value, int) for value in box):
                raise CompactError(f"{what}: {box!r} is not four whole nm values")
            if box[0] >= box[2] or box[1] >= box[3]:
                raise CompactError(f"{what}: {box!r} has no area")
            if any(value % GRID for value in box):
                raise CompactError(f"{what}: {box!r} is off the {GRID} nm grid")
            if shape is None:
                continue
            if shape.kind not in KIND_LAYERS:
                raise CompactError(f"{what}: unknown kind {shape.kind!r}")
            if shape.device and shape.role not in ("x", "y"):
                raise CompactError(f"{what}: gate {shape.device} needs its current direction, role x or y")
            if shape.kind in ACTIVE and shape.island is None:
                raise CompactError(f"{what}: diffusion without an island")

        # shapes of one layer and different nets must not touch; the passes keep them apart
        for first, second in near_pairs(self.shapes, 0):
            group = LAYER_GROUP.get(first.kind)
            if group != LAYER_GROUP.get(second.kind) or group in CUT_GROUPS:
                continue
            if first.net == second.net or not touches(first, second):
                continue
            if group == "active" and {first.kind, second.kind} & {"nfet", "pfet"}:
                continue
            raise CompactError(f"{first.kind} of net {first.net} at {self.at(first)} touches {second.kind} of "
                               f"net {second.net} at {self.at(second)}")

    # device sizing

    def size_devices(self):
        rules = self.rules
        self.device_size = {}
        for gate in self.gates:
            along = gate.role
            across = "y" if along == "x" else "x"
            length = gate.span(along)[1] - gate.span(along)[0]
            width = gate.span(across)[1] - gate.span(across)[0]
            least_width = rules.fet_width(gate.kind)
            least_length = rules.gate_length()
            new_width = max(width, least_width.value)
            new_length = max(length, least_length.value)
            if new_width != width:
                self.changes.append(Change(gate.device, least_width.name, width, new_width))
            if new_length != length:
                self.changes.append(Change(gate.device, least_length.name, length, new_length))
            self.device_size[gate.number] = {along: new_length, across: new_width}

        # contact-to-gate spacing
        spacing = rules.device["licon.11"]
        cuts = self.by_kind["ndc"] + self.by_kind["pdc"]
        reported = set()
        for first, second in near_pairs(self.gates + cuts, spacing):
            gate, cut = (first, second) if first.device else (second, first)
            if not gate.device or cut.device or gate.device in reported:
                continue
            along = gate.role
            across = "y" if along == "x" else "x"
            if gap(cut.span(across), gate.span(across)) >= 0:
                continue
            distance = gap(cut.span(along), gate.span(along))
            if 0 <= distance < spacing:
                self.changes.append(Change(gate.device, "licon.11", distance, spacing))
                reported.add(gate.device)
        order = {shape.device: number for number, shape in enumerate(self.gates)}
        rank = {"diff/tap.2": 0, "poly.1a": 1, "licon.11": 2}
        self.changes.sort(key=lambda change: (rank.get(change.rule, 3), order.get(change.device, 0)))

    def sides_of_power_clock(self):
        """The side of the power-clock track on which each li and met1 shape of a signal pin's net lies,
        for those drawn clear of it, so that no pin wire is stretched under the track."""
        self.pc_sides = {}
        tracks = [shape for shape in self.shapes if shape.role == "power clock"]
        if len(tracks) != 1:
            return
        track = tracks[0]
        nets = {shape.net for shape in self.shapes if shape.role == "pin"}
        for shape in self.shapes:
            if shape.kind not in ("li", "m1") or shape.net not in nets:
                continue
            if shape.box[2] <= track.box[0]:
                self.pc_sides[shape.number] = (shape, track, LOW)
            elif shape.box[0] >= track.box[2]:
                self.pc_sides[shape.number] = (shape, track, HIGH)

    # pin access

    def add_access(self):
        """A met1 landing pad on each signal pin, held clear of other met1 but never drawn.

        The pad holds a via1 or an mcon with its met1 enclosures, long side across the met2
        track. It starts where the drawing already offers a landing on a met2 track, so that a
        drawing which meets its rules keeps its pins where they are; else it is centred on the
        pin, and its x is put on a met2 track after the x solve.
        """
        via_every, via_axis = self.rules.enclosure("via1", "m1")
        mcon_every, mcon_axis = self.rules.enclosure("mcon", "m1")
        via, mcon = self.rules.cut("via1").value, self.rules.cut("mcon").value
        self.pad_half = {"x": max(via // 2 + via_every.value, mcon // 2 + mcon_every.value),
                         "y": max(via // 2 + via_axis.value, mcon // 2 + mcon_axis.value)}
        self.access = {}
        for pin in [shape for shape in self.shapes if shape.role == "pin"]:
            cut_half = (via if pin.kind == "m1" else mcon) // 2
            holder, box = self.landing(pin, cut_half)
            pad = Shape(len(self.shapes), "m1", pin.net, box, role="access")
            self.shapes.append(pad)
            self.by_kind["m1"].append(pad)
            self.access[pad.number] = (holder, cut_half)

    def power_clock_reach(self):
        """Least distance from a met2 power-clock track's centre to a met2 track that a via1 pad may
        use, so that no pin lands on PC; -1 where the track is on met3."""
        if self.frame.pc_layer.lower() != "met2":
            return -1
        return (self.frame.pc_width // 2 + self.rules.spacing("m2").value
                + self.rules.cut("via1").value // 2 + self.rules.enclosure("via1", "m2")[0].value)

    def landing(self, pin, cut_half):
        """The rectangle of the pin's piece and the pad box of the landing nearest the pin's centre that
        the drawing holds as it is, on a met2 track; the pin and a pad on its centre when there is none."""
        frame = self.frame
        spacing = self.rules.spacing("m1").value
        margin = self.rules.margin("m1").value
        left, _, right, _ = self.boundary
        blocked = self.power_clock_reach()

        # the pin's piece: rectangles of its layer and net joined to it by touching
        piece = [pin]
        others = [shape for shape in self.by_kind[pin.kind] if shape.net == pin.net and shape is not pin]
        grown = True
        while grown:
            grown = False
            for shape in list(others):
                if any(touches(shape, member) for member in piece):
                    piece.append(shape)
                    others.remove(shape)
                    grown = True
        obstacles = [shape for shape in self.by_kind["m1"]]
        centre_x = (pin.box[0] + pin.box[2]) // 2
        centre_y = (pin.box[1] + pin.box[3]) // 2

        # the pad laid across the track first, then along it, as chmig pins tries both
        candidates = []
        halves = ((self.pad_half["x"], self.pad_half["y"]), (self.pad_half["y"], self.pad_half["x"]))
        for turn, (half_x, half_y) in enumerate(halves):
            for holder in piece:
                x_low, y_low, x_high, y_high = holder.box
                first = -(-(x_low + cut_half - frame.met2_offset) // frame.met2_pitch)
                for track in range(frame.met2_offset + first * frame.met2_pitch, x_high - cut_half + 1,
                                   frame.met2_pitch):
                    if abs(track - frame.pc_x) < blocked:
                        continue
                    if track - half_x < left + margin or track + half_x > right - margin:
                        continue
                    low = snap_up(y_low + cut_half)
                    for y in range(low, y_high - cut_half + 1, GRID):
                        distance = abs(track - centre_x) + abs(y - centre_y)
                        candidates.append((turn, distance, track, y, holder.number, holder, half_x, half_y))
        candidates.sort(key=lambda candidate: candidate[:5])
        for _, _, track, y, _, holder, half_x, half_y in candidates:
            box = [track - half_x, y - half_y, track + half_x, y + half_y]
            pad = Shape(-1, "m1", pin.net, box)
            clear = True
            for other in obstacles:
                if other.net == pin.net and touches(other, pad):
                    continue
                if max(gap(other.span("x"), pad.span("x")), gap(other.span("y"), pad.span("y"))) < spacing:
                    clear = False
                    break
            if clear:
                return holder, box

        x = centre_x // GRID * GRID
        y = centre_y // GRID * GRID
        half_x, half_y = self.pad_half["x"], self.pad_half["y"]
        return pin, [x - half_x, y - half_y, x + half_x, y + half_y]

    # enclosures, each kept by one rectangle of the enclosing layer

    def choose_enclosures(self):
        """For each cut and enclosing layer, the rectangle that holds it and the axis of its greater rule."""
        self.enclosures = []
        holders = defaultdict(list)
        kinds = {kind for pair in ENCLOSURES for kind in pair}
        for first, second in near_pairs([shape for shape in self.shapes if shape.kind in kinds], 0):
            for inner, outer in ((first, second), (second, first)):
                if (inner.kind, outer.kind) in ENCLOSURES and contains(outer, inner) and outer.role != "access":
                    holders[inner.number, outer.kind].append(outer)
        inners = [shape for shape in self.shapes if any(pair[0] == shape.kind for pair in ENCLOSURES)]
        for inner in inners:
            for (kind, outer_kind) in ENCLOSURES:
                if kind != inner.kind:
                    continue
                candidates = holders[inner.number, outer_kind]
                if inner.kind in CUTS:
                    candidates = [outer for outer in candidates if outer.net == inner.net or outer.net is None]
                if not candidates:
                    if inner.kind in CUTS or outer_kind == "nwell":
                        raise CompactError(f"{inner.kind} at {self.at(inner)} is not inside any {outer_kind}")
                    continue
                every, one_axis = self.rules.enclosure(inner.kind, outer_kind)

                def score(outer):
                    sides = {axis: min(inner.span(axis)[0] - outer.span(axis)[0],
                                       outer.span(axis)[1] - inner.span(axis)[1]) for axis in "xy"}
                    axis = max("xy", key=lambda name: (sides[name], name == "y"))
                    return (min(sides[axis], one_axis.value), min(sides.values()), -outer.number), axis

                best = max(candidates, key=lambda outer: score(outer)[0])
                self.enclosures.append((inner, best, score(best)[1], every, one_axis))

    def at(self, shape):
        left, bottom, right, top = shape.box
        return f"({left / 1000:.3f}, {bottom / 1000:.3f}) to ({right / 1000:.3f}, {top / 1000:.3f}) um"

    # graph of one axis

    def build(self, axis, right_edge=None):
        rules = self.rules
        frame = self.frame
        graph = ConstraintGraph()
        shapes = self.shapes

        def lo(shape):
            return (shape.number, LOW)

        def hi(shape):
            return (shape.number, HIGH)

        def edge(shape, side):
            return lo(shape) if side == LOW else hi(shape)

        graph.fix(EDGE_LOW, 0, "slice edge")
        if axis == "y":
            graph.fix(EDGE_HIGH, frame.pitch, "template pitch")
        else:
            graph.add_constraint(EDGE_LOW, EDGE_HIGH, frame.width_grid, "slice width grid")
            if right_edge is not None:
                graph.fix(EDGE_HIGH, right_edge, "slice width grid")
        source_bound = self.bound[axis]

        # sizes and edges
        for shape in shapes:
            low, high = shape.span(axis)
            graph.add_variable(lo(shape))
            graph.add_variable(hi(shape))
            if shape.kind in CUTS:
                rule = rules.cut(shape.kind)
                graph.add_fixed(lo(shape), hi(shape), rule.value, rule.name)
            elif shape.number in self.device_size:
                size = self.device_size[shape.number][axis]
                graph.add_fixed(lo(shape), hi(shape), size, "diff/tap.2" if axis != shape.role else "poly.1a")
            elif shape.role == "rail" and axis == "y":
                graph.add_fixed(lo(shape), hi(shape), frame.rail_width, "template rail width")
            elif shape.role == "access":
                half = (high - low) // 2
                graph.add_fixed(lo(shape), hi(shape), 2 * half, "pin landing pad")
                pin, cut_half = self.access[shape.number]
                graph.add_constraint(lo(pin), lo(shape), cut_half - half, "pin holds its cut")
                graph.add_constraint(hi(shape), hi(pin), cut_half - half, "pin holds its cut")
            elif shape.role == "power clock" and axis == "x":
                graph.fix(lo(shape), frame.pc_x - frame.pc_width // 2, "template power-clock track")
                graph.fix(hi(shape), frame.pc_x + frame.pc_width // 2, "template power-clock track")
            else:
                rule = rules.width(shape.kind)
                least = rule.value if rule else GRID
                name = rule.name if rule else "width"
                extra = self.extent.get((shape.number, axis))
                if extra and extra[0] > least:
                    least, name = extra
                graph.add_constraint(lo(shape), hi(shape), least, name)

            # slice edges: shapes drawn on an edge or at its margin stay there, the others keep
            # at least half their spacing from it, so abutting slices keep the whole spacing
            if shape.kind in ("nfet", "pfet"):
                continue
            margin = rules.margin(shape.kind)
            held = shape.kind not in CUTS and shape.role != "access"
            for gap_to_edge, first, second in ((low - source_bound[0], EDGE_LOW, lo(shape)),
                                               (source_bound[1] - high, hi(shape), EDGE_HIGH)):
                if gap_to_edge == 0:
                    graph.add_fixed(first, second, 0, "slice edge")
                elif held and gap_to_edge <= margin.value:
                    graph.add_fixed(first, second, margin.value, margin.name)
                else:
                    graph.add_constraint(first, second, margin.value, margin.name)

        # pin wires stay on their side of the power-clock track
        if axis == "x":
            for shape, track, side in self.pc_sides.values():
                if side == LOW:
                    graph.add_constraint(hi(shape), lo(track), 0, "pin wire clear of the power-clock track")
                else:
                    graph.add_constraint(hi(track), lo(shape), 0, "pin wire clear of the power-clock track")

        # source and drain beyond each gate, along its current
        gates = [gate for gate in self.gates if gate.role == axis]
        for first, second in near_pairs(gates + self.by_kind["ndiff"] + self.by_kind["pdiff"], 0):
            gate, diffusion = (first, second) if first.device else (second, first)
            if not gate.device or diffusion.device or diffusion.kind != DIFFUSION[gate.kind]:
                continue
            if touches(gate, diffusion) and gap(gate.span(axis), diffusion.span(axis)) == 0:
                rule = rules.source_drain(diffusion.kind, gate.kind)
                graph.add_constraint(lo(diffusion), hi(diffusion), rule.value, rule.name)

        # bonds: shapes that touch keep their order, and their equal edges stay equal
        def keep_order(first, second, overlap_rule=None, extend=None):
            for first_side in (LOW, HIGH):
                for second_side in (LOW, HIGH):
                    a = first.span(axis)[first_side == HIGH]
                    b = second.span(axis)[second_side == HIGH]
                    u, v = edge(first, first_side), edge(second, second_side)
                    if a == b:
                        graph.add_fixed(u, v, 0, "bond")
                        continue
                    if a > b:
                        a, b, u, v = b, a, v, u
                        low_side, high_side = second_side, first_side
                    else:
                        low_side, high_side = first_side, second_side
                    if low_side == LOW and high_side == HIGH and overlap_rule:
                        # an overlap keeps at least the target's layer width, so that no neck of
                        # the source's narrower width survives a wider rule
                        graph.add_constraint(u, v, overlap_rule.value, f"overlap {overlap_rule.name}")
                    elif extend and (u, v) in extend:
                        graph.add_constraint(u, v, extend[(u, v)].value, extend[(u, v)].name)
                    else:
                        graph.add_constraint(u, v, 0, "order")

        for first, second in near_pairs(shapes, 0):
            if not touches(first, second) or "access" in (first.role, second.role):
                continue
            group_first, group_second = LAYER_GROUP.get(first.kind), LAYER_GROUP.get(second.kind)
            kinds = {first.kind, second.kind}
            if group_first == group_second and group_first not in CUT_GROUPS:
                if first.net == second.net or (group_first == "active" and kinds & {"nfet", "pfet"}):
                    keep_order(first, second, rules.width(first.kind))
                continue
            if kinds & {"nfet", "pfet"} and "poly" in kinds:
                gate, poly = (first, second) if first.kind in ("nfet", "pfet") else (second, first)
                extend = None
                if axis != gate.role and contains(poly, gate):
                    rule = rules.endcap(gate.kind)
                    extend = {(lo(poly), lo(gate)): rule, (hi(gate), hi(poly)): rule}
                keep_order(poly, gate, extend=extend)

        # enclosures
        for inner, outer, long_axis, every, one_axis in self.enclosures:
            rule = one_axis if axis == long_axis else every
            graph.add_constraint(lo(outer), lo(inner), rule.value, rule.name)
            graph.add_constraint(hi(inner), hi(outer), rule.value, rule.name)

        # spacing within one layer, to the nearest visible neighbour
        groups = defaultdict(list)
        for shape in shapes:
            group = LAYER_GROUP.get(shape.kind)
            if group:
                groups[group].append(shape)
        for group, members in groups.items():
            spacing = max(rules.pair_spacing(a, b).value for a in {m.kind for m in members}
                          for b in {m.kind for m in members})
            pairs = visible_pairs([shape.box for shape in members], axis, spacing)
            for first_index, second_index in pairs:
                first, second = members[first_index], members[second_index]
                if touches(first, second):
                    continue
                if group == "active" and first.island == second.island:
                    continue
                rule = rules.pair_spacing(first.kind, second.kind)
                if gap(first.across(axis), second.across(axis)) >= rule.value:
                    continue
                graph.add_constraint(hi(first), lo(second), rule.value, rule.name)

        # spacing between layers
        for (kind_a, kind_b) in CROSS_SPACINGS:
            members = self.by_kind[kind_a] + self.by_kind[kind_b]
            if not self.by_kind[kind_a] or not self.by_kind[kind_b]:
                continue
            rule = rules.pair_spacing(kind_a, kind_b)
            if rule is None:
                continue
            pairs = visible_pairs([shape.box for shape in members], axis, rule.value)
            for first_index, second_index in pairs:
                first, second = members[first_index], members[second_index]
                if {first.kind, second.kind} != {kind_a, kind_b} or (kind_a == kind_b):
                    continue
                if touches(first, second) or gap(first.across(axis), second.across(axis)) >= rule.value:
                    continue
                graph.add_constraint(hi(first), lo(second), rule.value, rule.name)

        return graph

    # passes

    def nearest(self, graph, axis):
        low_index, high_index, _, _ = AXES[axis]
        targets = {}
        for shape in self.shapes:
            targets[(shape.number, LOW)] = shape.box[low_index]
            targets[(shape.number, HIGH)] = shape.box[high_index]
        return graph.nearest(targets)

    def solve_y(self):
        """Positions within the fixed pitch and row, each edge as near its present place as the rules allow."""
        graph = self.build("y")
        try:
            for node, height in (self.row or {}).items():
                graph.fix(node, height, "template row")
            graph.solve()
            positions = self.nearest(graph, "y")
        except InfeasibleError as error:
            raise CompactError(f"y axis: {error}", error) from error
        self.graph_sizes.append(("y", graph.graph.number_of_nodes(), graph.graph.number_of_edges()))
        return positions

    def solve_x(self):
        """x positions nearest the present ones, in the greater of the present width and the least width
        rounded up to its grid, with each pin landing on a met2 track."""
        free = self.build("x")
        try:
            least = free.positions()[EDGE_HIGH]
            right = max(least, self.bound["x"][1])
            right = -(-right // self.frame.width_grid) * self.frame.width_grid

            # where the pads find no tracks together, the slice grows by a step of its width grid
            for step in range(WIDTH_STEPS + 1):
                graph = free.copy()
                graph.fix(EDGE_HIGH, right + step * self.frame.width_grid, "slice width grid")
                try:
                    graph = self.pin_tracks(graph, self.nearest(graph, "x"))
                    break
                except CompactError as error:
                    if step == 0:
                        first = error
                    if step == WIDTH_STEPS:
                        raise first from None
            positions = self.nearest(graph, "x")
        except InfeasibleError as error:
            raise CompactError(f"x axis: {error}", error) from error
        self.graph_sizes.append(("x", graph.graph.number_of_nodes(), graph.graph.number_of_edges()))
        return positions

    def pin_tracks(self, graph, placed):
        """The graph with each pin's landing pad fixed on a met2 track.

        A pad tries its present track first and then the others nearest where placed puts it.
        The pads are taken in shape order, and a pad that finds no track sends the search back
        to the pads before it, up to PIN_TRIALS tracks tried in all. Tracks whose via1 met2 pad
        would come within met2 spacing of a met2 power-clock track are passed over, because no
        pin may land on PC.
        """
        frame = self.frame
        blocked = self.power_clock_reach()
        right = graph.positions()[EDGE_HIGH]
        tracks = [track for track in range(frame.met2_offset, right, frame.met2_pitch)
                  if abs(track - frame.pc_x) >= blocked]
        pads = [shape for shape in self.shapes if shape.role == "access"]
        choices = []
        for pad in pads:
            present = (pad.box[0] + pad.box[2]) // 2
            centre = (placed[(pad.number, LOW)] + placed[(pad.number, HIGH)]) // 2
            choices.append(sorted(tracks, key=lambda track: (abs(track - present) * 2 > frame.met2_pitch,
                                                             abs(track - centre), track)))
        def put(graph, pad, track):
            """Fix the pad on the track if the graph stays solvable; the verdict of the trial."""
            half = (pad.box[2] - pad.box[0]) // 2
            low = (pad.number, LOW)

            # each bound alone is tried, which is enough for one variable: its feasible
            # positions form an interval, and a place that neither bound leaves is inside it
            if not graph.feasible_with(EDGE_LOW, low, track - half, "pin on met2 track"):
                return Verdict(False)
            verdict = graph.add_if_feasible(low, EDGE_LOW, half - track, "pin on met2 track")
            if verdict:
                graph.add_constraint(EDGE_LOW, low, track - half, "pin on met2 track")
            return verdict

        # first fit alone settles most slices, and costs one copy of the graph
        greedy = graph.copy()
        if all(any(put(greedy, pad, track) for track in options) for pad, options in zip(pads, choices)):
            return greedy

        trials = 0
        stuck = [-1, ()]

        def place(graph, index):
            nonlocal trials
            if index == len(pads):
                return graph
            for track in choices[index]:
                if trials == PIN_TRIALS:
                    return None
                trials += 1
                trial = graph.copy()
                verdict = put(trial, pads[index], track)
                if not verdict:
                    if index >= stuck[0] and verdict.links:
                        stuck[:] = [index, verdict.links]
                    continue
                done = place(trial, index + 1)
                if done is not None:
                    return done
            if index > stuck[0]:
                stuck[:] = [index, ()]
            return None

        found = place(graph, 0)
        if found is None:
            index, links = stuck
            others = ", ".join(pad.net for pad in pads[:index])
            raise CompactError(f"pin {pads[index].net} reaches no met2 track within the slice width of "
                               f"{right / 1000:.3f} um" + (f" beside the pads of {others}" if others else "")
                               + (f" after {trials} tracks tried" if trials == PIN_TRIALS else "")
                               + (f": {chain_text(links)}" if links else ""),
                               InfeasibleError(links) if links else None)
        return found

    def apply(self, axis, positions):
        low_index, high_index, _, _ = AXES[axis]
        moved = False
        for shape in self.shapes:
            new = (positions[(shape.number, LOW)], positions[(shape.number, HIGH)])
            if (shape.box[low_index], shape.box[high_index]) != new:
                moved = True
                shape.box[low_index], shape.box[high_index] = new
        edge = (positions.get(EDGE_LOW, 0), positions[EDGE_HIGH])
        if self.bound[axis] != edge:
            moved = True
        self.bound[axis] = edge
        return moved

    def short_areas(self):
        """Islands below their area rule; each gets a longer x extent on its widest rectangle."""
        short = False
        islands = defaultdict(list)
        for shape in self.shapes:
            if self.rules.area(shape.kind) and shape.role != "access":
                islands[(shape.kind, shape.net)].append(shape)
        for (kind, net), members in islands.items():
            region = kdb.Region()
            for shape in members:
                region.insert(kdb.Box(*shape.box))
            rule = self.rules.area(kind)
            for polygon in region.merged().each():
                area = polygon.area()
                if area >= rule.value:
                    continue
                inside = [shape for shape in members if polygon.bbox().contains(kdb.Box(*shape.box).center())]
                widest = max(inside, key=lambda shape: (shape.box[3] - shape.box[1], -shape.number))
                height = widest.box[3] - widest.box[1]
                length = widest.box[2] - widest.box[0] + snap_up(-(-(rule.value - area) // height))
                self.extent[(widest.number, "x")] = (length, rule.name)
                short = True
        return short

    def row_parts(self):
        """Fixed heights of the edge-to-edge parts of the slice, by shape edge; None without a row."""
        row = self.frame.row
        if row is None:
            return None
        left, bottom, right, top = self.boundary
        fixed = {}
        for shape in self.shapes:
            if shape.kind in CUTS or shape.role == "access":
                continue
            if shape.box[0] != left and shape.box[2] != right:
                continue
            place = f"{shape.kind} of net {shape.net} at {self.at(shape)}"
            if shape.box[0] != left or shape.box[2] != right:
                raise CompactError(f"{place} is drawn on one slice edge only; only the template's row parts "
                                   "may reach an edge")
            for side, value, edge in ((LOW, shape.box[1], bottom), (HIGH, shape.box[3], top)):
                if value == edge:
                    continue
                height = row.get((shape.kind, shape.net, side))
                if height is None:
                    raise CompactError(f"{place} runs from edge to edge, but the template's row places no "
                                       f"{shape.kind} of net {shape.net} there")
                fixed[(shape.number, side)] = height
        return fixed

    def run(self):
        left, bottom, right, top = self.boundary
        self.bound = {"x": (left, right), "y": (bottom, top)}
        self.graph_sizes = []
        self.row = self.row_parts()
        passes = 0
        while True:
            passes += 1
            moved = self.apply("x", self.solve_x())
            moved = self.apply("y", self.solve_y()) or moved
            short = self.short_areas()
            if not moved and not short:
                break
            if passes >= self.max_passes:
                # the last y pass may have made neighbours that no x pass has seen
                raise CompactError(f"the slice did not settle in {passes} pass{'es' if passes > 1 else ''} of x then y"
                                   + (", and area rules are still short" if short else ""))
        return Result(self.shapes, self.bound["x"][1], self.bound["y"][1], self.changes, passes, self.graph_sizes)

import heapq
import itertools
from collections import deque
from dataclasses import dataclass
from numbers import Integral

import networkx as nx

GRID = 5
ORIGIN_RULE = "origin"


class ConstraintError(Exception):
    pass


class OffGridError(ConstraintError):
    pass


class _Origin:
    __slots__ = ()

    def __repr__(self):
        return "origin"

    def __reduce__(self):
        return "ORIGIN"


ORIGIN = _Origin()


def um(value):
    return f"{value / 1000:.3f}"


def on_grid(value, rule):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise OffGridError(f"{rule}: {value!r} is not a whole number of nm")
    if value % GRID:
        raise OffGridError(f"{rule}: {value} nm is off the {GRID} nm grid")
    return int(value)


@dataclass(frozen=True)
class Link:
    """The constraint target >= source + distance, in nm."""

    source: object
    target: object
    distance: int
    rule: str

    def __str__(self):
        return f"{self.rule} ({self.source} to {self.target}, {um(self.distance)} um)"


def chain_text(links):
    return " -> ".join(link.rule for link in links)


class InfeasibleError(ConstraintError):
    """A positive cycle: its links in order and its total weight, the shortfall in nm."""

    def __init__(self, links):
        self.links = tuple(links)
        self.shortfall = sum(link.distance for link in self.links)
        detail = ", ".join(str(link) for link in self.links)
        super().__init__(
            f"constraints cannot be met, short by {um(self.shortfall)} um: {chain_text(self.links)} [{detail}]"
        )

    @property
    def shortfall_um(self):
        return self.shortfall / 1000

    @property
    def rules(self):
        return [link.rule for link in self.links]


@dataclass(frozen=True)
class Verdict:
    """Answer to a trial constraint; when it fails, the links of the cycle it would close."""

    feasible: bool
    shortfall: int = 0
    links: tuple = ()

    def __bool__(self):
        return self.feasible

    @property
    def shortfall_um(self):
        return self.shortfall / 1000

    @property
    def rules(self):
        return [link.rule for link in self.links]


def _check_rule(rule):
    if not isinstance(rule, str) or not rule.strip():
        raise ConstraintError(f"every constraint needs a rule name, not {rule!r}")


def _topological(succ):
    """Nodes in an order that every edge of weight 0 or more follows, but within a cycle of such edges.

    The cycles are the strongly connected components of those edges, found by Tarjan's
    method; it gives them in reverse order, each one whole.
    """
    count = len(succ)
    index = [-1] * count
    low = [0] * count
    on_stack = bytearray(count)
    stack = []
    order = []
    counter = 0
    for root in range(count):
        if index[root] >= 0:
            continue
        index[root] = low[root] = counter
        counter += 1
        stack.append(root)
        on_stack[root] = 1
        work = [(root, iter(succ[root]))]
        while work:
            node, edges = work[-1]
            for target, weight in edges:
                if weight < 0:
                    continue
                if index[target] < 0:
                    index[target] = low[target] = counter
                    counter += 1
                    stack.append(target)
                    on_stack[target] = 1
                    work.append((target, iter(succ[target])))
                    break
                if on_stack[target] and index[target] < low[node]:
                    low[node] = index[target]
            else:
                work.pop()
                if work and low[node] < low[work[-1][0]]:
                    low[work[-1][0]] = low[node]
                if low[node] == index[node]:
                    component = []
                    while True:
                        member = stack.pop()
                        on_stack[member] = 0
                        component.append(member)
                        if member == node:
                            break
                    order.append(component)
    return [node for component in reversed(order) for node in component]


def _pred_cycle(pred):
    walk = [0] * len(pred)
    for start in range(len(pred)):
        if walk[start]:
            continue
        node = start
        while node >= 0 and not walk[node]:
            walk[node] = start + 1
            node = pred[node]
        if node >= 0 and walk[node] == start + 1:
            cycle = [node]
            step = pred[node]
            while step != node:
                cycle.append(step)
                step = pred[step]
            cycle.reverse()
            return cycle
    return None


def _relax(succ, dist, pred, order):
    """Queue-based Bellman-Ford for longest paths, raising dist in place.

    Returns the nodes of a positive cycle in edge order, or None once nothing moves.
    """
    queued = bytearray(len(succ))
    queue = deque(order)
    for node in order:
        queued[node] = 1
    moves = 0
    while queue:
        for _ in range(len(queue)):
            source = queue.popleft()
            queued[source] = 0
            base = dist[source]
            for target, weight in succ[source]:
                if base + weight > dist[target]:
                    dist[target] = base + weight
                    pred[target] = source
                    moves += 1
                    if not queued[target]:
                        queued[target] = 1
                        queue.append(target)

        # a cycle among the predecessors is always a positive one; look for it once per
        # node count of moves, so the search costs no more than the relaxing
        if moves >= len(succ):
            moves = 0
            cycle = _pred_cycle(pred)
            if cycle:
                return cycle
    return None


class ConstraintGraph:
    """Difference constraints v >= u + d on integer nm positions in 5 nm steps.

    Every variable is at least 0, the position of ORIGIN. Upper bounds and fixed distances are
    edges of negative weight. Between one ordered pair only the largest d is kept.
    """

    def __init__(self):
        self.graph = nx.DiGraph()
        self.graph.add_node(ORIGIN)
        # least positions while they still meet every edge, else None
        self._position = {ORIGIN: 0}

    def __contains__(self, name):
        return name in self.graph

    @property
    def variables(self):
        return [node for node in self.graph if node is not ORIGIN]

    def links(self):
        for source, target, data in self.graph.edges(data=True):
            yield Link(source, target, data["weight"], data["rule"])

    def link(self, source, target):
        data = self.graph.get_edge_data(source, target)
        return None if data is None else Link(source, target, data["weight"], data["rule"])

    def copy(self):
        other = ConstraintGraph()
        other.graph = self.graph.copy()
        other._position = None if self._position is None else dict(self._position)
        return other

    def add_variable(self, name):
        if name is None:
            raise ConstraintError("a variable needs a name")
        if name in self.graph:
            return
        self.graph.add_node(name)
        self.graph.add_edge(ORIGIN, name, weight=0, rule=ORIGIN_RULE)
        if self._position is not None:
            self._position[name] = 0

    def add_constraint(self, source, target, distance, rule):
        """target >= source + distance; returns whether the graph changed."""
        _check_rule(rule)
        distance = on_grid(distance, rule)
        if source == target:
            raise ConstraintError(f"{rule}: {source} is constrained against itself")
        self.add_variable(source)
        self.add_variable(target)
        return self._put(source, target, distance, rule)

    def add_upper(self, source, target, distance, rule):
        """target <= source + distance."""
        return self.add_constraint(target, source, -on_grid(distance, rule), rule)

    def add_fixed(self, source, target, distance, rule):
        """target == source + distance."""
        lower = self.add_constraint(source, target, distance, rule)
        upper = self.add_upper(source, target, distance, rule)
        return lower or upper

    def fix(self, name, position, rule):
        return self.add_fixed(ORIGIN, name, position, rule)

    def _put(self, source, target, distance, rule):
        data = self.graph.get_edge_data(source, target)
        if data is not None and data["weight"] >= distance:
            return False
        self.graph.add_edge(source, target, weight=distance, rule=rule)
        position = self._position
        if position is not None and position[target] < position[source] + distance:
            self._position = None
        return True

    def _arrays(self):
        nodes = list(self.graph)
        index = {node: number for number, node in enumerate(nodes)}
        adjacency = self.graph.succ
        succ = [[(index[target], data["weight"]) for target, data in adjacency[node].items()] for node in nodes]
        return nodes, index, succ

    def _cycle_error(self, nodes, cycle):
        # start the report at the origin, or else at the oldest variable
        first = cycle.index(min(cycle))
        cycle = cycle[first:] + cycle[:first]
        links = []
        for source, target in zip(cycle, cycle[1:] + cycle[:1]):
            links.append(self.link(nodes[source], nodes[target]))
        return InfeasibleError(links)

    def solve(self):
        """Least positions by Bellman-Ford; InfeasibleError names a positive cycle."""
        self._position = None
        nodes, _, succ = self._arrays()
        dist = [0] * len(nodes)
        pred = [0] * len(nodes)
        pred[0] = -1
        cycle = _relax(succ, dist, pred, _topological(succ))
        if cycle:
            raise self._cycle_error(nodes, cycle)
        self._position = dict(zip(nodes, dist))
        return self.positions()

    def positions(self):
        if self._position is None:
            self.solve()
        return {node: value for node, value in self._position.items() if node is not ORIGIN}

    def _potentials(self):
        if self._position is None:
            self.solve()
        return self._position

    def _probe(self, source, target, distance, rule):
        for name in (source, target):
            if name not in self.graph:
                raise ConstraintError(f"{rule}: unknown variable {name!r}")
        if source == target:
            raise ConstraintError(f"{rule}: {source} is constrained against itself")
        position = self._potentials()
        excess = position[source] + distance - position[target]
        if excess <= 0:
            return Verdict(True), {}

        # reduced costs are never negative under a solution, and a path back to the
        # source cheaper than the excess is a cycle the new edge would make positive
        adjacency = self.graph.succ
        tie = itertools.count()
        best = {target: 0}
        back = {target: None}
        settled = {}
        heap = [(0, next(tie), target)]
        while heap:
            cost, _, node = heapq.heappop(heap)
            if cost >= excess:
                break
            if node in settled:
                continue
            settled[node] = cost
            if node == source:
                links = [Link(source, target, distance, rule)]
                path = [node]
                while back[path[-1]] is not None:
                    path.append(back[path[-1]])
                path.reverse()
                links.extend(self.link(first, second) for first, second in zip(path, path[1:]))
                return Verdict(False, excess - cost, tuple(links)), None
            base = position[node]
            for other, data in adjacency[node].items():
                reach = cost + position[other] - base - data["weight"]
                if reach < excess and reach < best.get(other, excess):
                    best[other] = reach
                    back[other] = node
                    heapq.heappush(heap, (reach, next(tie), other))
        return Verdict(True), {node: excess - cost for node, cost in settled.items()}

    def feasible_with(self, source, target, distance, rule="trial"):
        """Whether target >= source + distance keeps the system solvable.

        One Dijkstra search over the reduced costs of the last solution answers it. The
        system is solved first only when an edge added since then broke that solution.
        """
        _check_rule(rule)
        verdict, _ = self._probe(source, target, on_grid(distance, rule), rule)
        return verdict.feasible

    def add_if_feasible(self, source, target, distance, rule):
        """Add target >= source + distance only if the system stays solvable.

        The least positions are moved by the same search, so no full solve follows.
        """
        _check_rule(rule)
        distance = on_grid(distance, rule)
        if source == target:
            raise ConstraintError(f"{rule}: {source} is constrained against itself")
        self._potentials()
        self.add_variable(source)
        self.add_variable(target)
        verdict, moves = self._probe(source, target, distance, rule)
        if verdict.feasible:
            for node, move in moves.items():
                self._position[node] += move
            self._put(source, target, distance, rule)
        return verdict

    def nearest(self, targets, weights=None):
        """Feasible positions of least total weighted distance from targets, the least such ones.

        The least-displacement problem is the dual of a min-cost circulation: every constraint
        is an uncapacitated arc of cost -d, and every targeted variable is tied to a ground node
        by a pair of arcs of capacity w and cost -t and t. network_simplex finds the flow, and the
        positions are read back as longest paths over its residual arcs. Of the many optimal
        placements that a shrinking pitch can leave, that read-back gives the least one, which
        does not depend on the solver's node order.
        """
        self._potentials()
        weights = weights or {}
        ground = ("ground",)
        flow_graph = nx.DiGraph()
        flow_graph.add_nodes_from(self.graph)
        for source, target, data in self.graph.edges(data=True):
            flow_graph.add_edge(source, target, weight=-data["weight"])
        flow_graph.add_edge(ORIGIN, ground, weight=0)
        flow_graph.add_edge(ground, ORIGIN, weight=0)
        for node, position in targets.items():
            if node not in self.graph or node is ORIGIN:
                raise ConstraintError(f"nearest: unknown variable {node!r}")
            position = on_grid(position, f"target of {node}")
            weight = weights.get(node, 1)
            if isinstance(weight, bool) or not isinstance(weight, Integral) or weight < 0:
                raise ConstraintError(f"nearest: weight of {node!r} must be a whole number of at least 0")
            if weight:
                flow_graph.add_edge(ground, node, weight=-position, capacity=weight)
                flow_graph.add_edge(node, ground, weight=position, capacity=weight)
        try:
            _, flow = nx.network_simplex(flow_graph)
        except nx.NetworkXUnbounded as error:
            raise ConstraintError(f"nearest: the constraints hold a positive cycle ({error})") from error

        # residual arcs as constraints: an arc of cost c from a to b holds x_b >= x_a - c
        residual = ConstraintGraph()
        residual.graph.add_nodes_from(flow_graph)
        edges = {}

        def hold(source, target, distance):
            if edges.get((source, target), -float("inf")) < distance:
                edges[source, target] = distance

        for source, target, data in flow_graph.edges(data=True):
            amount = flow[source][target]
            if amount < data.get("capacity", float("inf")):
                hold(source, target, -data["weight"])
            if amount > 0:
                hold(target, source, data["weight"])
        for (source, target), distance in edges.items():
            residual.graph.add_edge(source, target, weight=distance, rule="residual")
        nodes, _, succ = residual._arrays()
        dist = [0] * len(nodes)
        pred = [-1] * len(nodes)
        if _relax(succ, dist, pred, _topological(succ)):
            raise ConstraintError("nearest: the flow left a positive residual cycle")
        position = dict(zip(nodes, dist))
        if position[ground] != 0:
            raise ConstraintError("nearest: the ground node moved off the origin")
        return {node: position[node] for node in self.graph if node is not ORIGIN}

import bisect
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from chmig.connectivity import CONDUCTORS, Nets
from chmig.slicefile import GRID_NM, PortLabels, SliceFileError, load_layout, load_port_file, read_json, um

# drawn layers, in the order their rectangles are listed
DRAWN = ("BOUND", "NWELL", "DIFF", "TAP", "NSDM", "PSDM", "STDCELL", "POLY", "NPC", "CONT",
         "LI", "MCON", "MET1", "VIA1", "MET2", "VIA2", "MET3")

# text and pin purposes, read for port labels only
LABEL_KEYS = {
    "LITXT": "li1", "LIPIN": "li1",
    "MET1TXT": "met1", "MET1PIN": "met1",
    "MET2TXT": "met2", "MET2PIN": "met2",
    "MET3TXT": "met3", "MET3PIN": "met3",
}
LABEL_METALS = {"li1": "LI", "met1": "MET1", "met2": "MET2", "met3": "MET3"}

SIDES = ("left", "bottom", "right", "top")


class ModelError(SliceFileError):
    pass


@dataclass(frozen=True)
class Rectangle:
    """A maximal rectangle of one merged polygon, in nm; net is None off the conducting layers.

    DIFF is cut at every gate, so its rectangles are source and drain diffusion of one net each,
    and the channel is the box of its device.
    """

    layer: str
    left: int
    bottom: int
    right: int
    top: int
    net: str = None

    @property
    def box(self):
        return (self.left, self.bottom, self.right, self.top)


@dataclass(frozen=True)
class Device:
    """A gate, poly over diff, in nm. The diffusion nets are left then right, or bottom then top."""

    name: str
    kind: str
    w: int
    l: int
    box: tuple
    current: str
    gate: str
    diffusion: tuple

    @property
    def centre(self):
        left, bottom, right, top = self.box
        return ((left + right) / 2, (bottom + top) / 2)


@dataclass(frozen=True)
class Label:
    """A port label in nm, on li1, met1, met2 or met3."""

    name: str
    metal: str
    x: int
    y: int


@dataclass
class SliceModel:
    cell: str
    boundary: tuple
    ports: list
    rectangles: list
    devices: list
    nets: list
    labels: list = ()
    joined: tuple = ()

    def on(self, layer, net=None):
        return [rectangle for rectangle in self.rectangles
                if rectangle.layer == layer and (net is None or rectangle.net == net)]

    def summary(self):
        counts = Counter(device.kind for device in self.devices)
        groups = Counter((device.kind, device.w, device.l) for device in self.devices)
        text = ", ".join(f"{count} {kind} {w / 1000:g}/{l / 1000:g}"
                         for (kind, w, l), count in sorted(groups.items()))
        return {
            "devices": dict(sorted(counts.items())),
            "sizes": [{"device": device.name, "kind": device.kind, "w_um": device.w / 1000, "l_um": device.l / 1000}
                      for device in self.devices],
            "text": text,
        }


def load_layer_map(path):
    data = read_json(path, "layer map")
    if not isinstance(data, dict):
        raise ModelError(f"{path}: layer map is not a JSON object")
    layers = {}
    for key in DRAWN + tuple(LABEL_KEYS):
        entry = data.get(key)
        if entry is None:
            raise ModelError(f"{path}: layer map has no {key}")
        calma = entry.get("calma") if isinstance(entry, dict) else None
        if not (isinstance(calma, list) and len(calma) == 2
                and all(isinstance(value, int) and not isinstance(value, bool) and 0 <= value < 65536
                        for value in calma)):
            raise ModelError(f"{path}: layer map entry {key} needs \"calma\": [layer, datatype]")
        layers[key] = tuple(calma)
    owners = defaultdict(list)
    for key, calma in layers.items():
        owners[calma].append(key)
    for calma, keys in owners.items():
        if len(keys) > 1:
            raise ModelError(f"{path}: layer map gives {' and '.join(keys)} the same layer {calma[0]}/{calma[1]}")
    return layers


def maximal_rectangles(polygon):
    """Every rectangle inside a rectilinear polygon that no larger one inside it contains.

    The rectangles overlap where the polygon bends, and their union is the polygon.
    """
    pieces = [piece.bbox() for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)]
    xs = sorted({x for box in pieces for x in (box.left, box.right)})
    ys = sorted({y for box in pieces for y in (box.bottom, box.top)})
    covered = [[False] * (len(xs) - 1) for _ in range(len(ys) - 1)]
    for box in pieces:
        for row in range(bisect.bisect_left(ys, box.bottom), bisect.bisect_left(ys, box.top)):
            for column in range(bisect.bisect_left(xs, box.left), bisect.bisect_left(xs, box.right)):
                covered[row][column] = True

    def full(row, first, last):
        return all(covered[row][first:last + 1])

    found = []
    rows = len(covered)
    for low in range(rows):
        common = list(covered[low])
        for high in range(low, rows):
            common = [a and b for a, b in zip(common, covered[high])]
            if not any(common):
                break
            column = 0
            while column < len(common):
                if not common[column]:
                    column += 1
                    continue
                first = column
                while column + 1 < len(common) and common[column + 1]:
                    column += 1
                last = column
                column += 1
                grows_down = low > 0 and full(low - 1, first, last)
                grows_up = high + 1 < rows and full(high + 1, first, last)
                if not grows_down and not grows_up:
                    found.append(kdb.Box(xs[first], ys[low], xs[last + 1], ys[high + 1]))
    return found


def outside(box, side):
    """The strip one database unit wide just outside one side of a box."""
    return {
        "left": kdb.Box(box.left - 1, box.bottom, box.left, box.top),
        "bottom": kdb.Box(box.left, box.bottom - 1, box.right, box.bottom),
        "right": kdb.Box(box.right, box.bottom, box.right + 1, box.top),
        "top": kdb.Box(box.left, box.top, box.right, box.top + 1),
    }[side]


def probe_point(box, side, piece):
    """A point one database unit outside the box, in the middle of the piece along that side."""
    middle = piece.center()
    return {
        "left": kdb.Point(box.left - 1, middle.y),
        "bottom": kdb.Point(middle.x, box.bottom - 1),
        "right": kdb.Point(box.right + 1, middle.y),
        "top": kdb.Point(middle.x, box.top + 1),
    }[side]


class Loader:
    def __init__(self, gds_path, port_file_path, layer_map_path):
        self.source = str(gds_path)
        layout, top = load_layout(gds_path)
        self.port_file = load_port_file(port_file_path)
        self.calma = load_layer_map(layer_map_path)
        if top.name != self.port_file.cell:
            raise ModelError(f"{self.source}: top cell {top.name} differs from cell {self.port_file.cell} "
                             f"in {port_file_path}")

        self.dbu = layout.dbu
        dbu_nm = layout.dbu * 1000.0
        self.scale = round(1 / dbu_nm)
        if self.scale < 1 or abs(self.scale * dbu_nm - 1) > 1e-9:
            raise ModelError(f"{self.source}: database unit {layout.dbu} um does not divide 1 nm")
        self.step = GRID_NM * self.scale

        # only top-cell labels are ports, so they are read before flattening
        label_layers = [(metal, key, self.calma[key]) for key, metal in LABEL_KEYS.items()]
        self.labels = PortLabels(layout, top, label_layers, self.source, self.at)

        self.layout = layout.dup()
        self.top = self.layout.cell(top.cell_index())
        self.layout.flatten(self.top.cell_index(), -1, True)
        self.index = {key: self.layout.find_layer(kdb.LayerInfo(*calma)) for key, calma in self.calma.items()}

    def at(self, point):
        def coordinate(value):
            if value % self.scale:
                return f"{value * self.dbu:.4f}"
            return um(value // self.scale)
        return f"({coordinate(point.x)}, {coordinate(point.y)}) um"

    def nm(self, value):
        return value // self.scale

    # shapes

    def check_layers(self):
        known = {calma: key for key, calma in self.calma.items()}
        for index in self.layout.layer_indexes():
            shapes = self.top.shapes(index)
            if shapes.is_empty():
                continue
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) in known:
                continue
            first = next(iter(shapes.each())).bbox()
            count = shapes.size()
            more = f", the first of {count} shapes" if count > 1 else ""
            raise ModelError(f"{self.source}: shape on unknown layer {info.layer}/{info.datatype} at "
                             f"{self.at(first.p1)}{more}")

    def check_shapes(self, key):
        index = self.index[key]
        if index is None:
            return
        for shape in self.top.shapes(index).each():
            if shape.is_text():
                continue
            polygon = shape.polygon
            if polygon is None:
                raise ModelError(f"{self.source}: {key} holds a shape that is not a polygon at "
                                 f"{self.at(shape.bbox().p1)}")
            if not polygon.is_rectilinear():
                edge = next(edge for edge in polygon.each_edge() if edge.dx() and edge.dy())
                raise ModelError(f"{self.source}: {key} shape has a non-rectilinear edge from {self.at(edge.p1)} "
                                 f"to {self.at(edge.p2)}")
            points = list(polygon.each_point_hull())
            for hole in range(polygon.holes()):
                points += list(polygon.each_point_hole(hole))
            for point in points:
                if point.x % self.step or point.y % self.step:
                    raise ModelError(f"{self.source}: {key} vertex {self.at(point)} is off the {GRID_NM} nm grid")

    def flat(self, key):
        index = self.index[key]
        return kdb.Region() if index is None else kdb.Region(self.top.shapes(index)).merged()

    # nets

    def extract(self):
        self.nets = Nets(self.layout, self.top, lambda key: self.index[key])

    def net_at(self, key, point):
        net = self.nets.net(key, point)
        return None if net is None else net.cluster_id

    def cut(self):
        """Maximal rectangles of every drawn layer, with the cluster of each conducting one."""
        regions = {key: self.flat(key) for key in DRAWN}
        self.regions = regions
        self.sd = (regions["DIFF"] - regions["POLY"]).merged()
        pieces = []
        for key in DRAWN:
            region = self.sd if key == "DIFF" else regions[key]
            probe = "SD" if key == "DIFF" else key
            for polygon in region.each():
                boxes = sorted(maximal_rectangles(polygon), key=lambda box: (box.left, box.bottom, box.right, box.top))
                cluster = None
                if key in CONDUCTORS:
                    cluster = self.net_at(probe, boxes[0].center())
                    if cluster is None:
                        raise ModelError(f"{self.source}: no net found for the {key} shape at "
                                         f"{self.at(polygon.bbox().p1)}")
                pieces += [(key, box, cluster) for box in boxes]
        return pieces

    def name_ports(self):
        ports = {port.name for port in self.port_file.ports}
        port_nets = defaultdict(set)
        net_ports = defaultdict(dict)
        for name in sorted(self.labels.found):
            for metal, key, point in self.labels.found[name]:
                if name not in ports:
                    raise ModelError(f"{self.source}: label {name} on {key} at {self.at(point)} names no port "
                                     "of the port file")
                cluster = self.net_at(LABEL_METALS[metal], point)
                if cluster is None:
                    raise ModelError(f"{self.source}: label {name} on {key} at {self.at(point)} has no drawn "
                                     f"{metal} under it")
                port_nets[name].add(cluster)
                net_ports[cluster].setdefault(name, (key, point))

        for cluster in sorted(net_ports, key=lambda cluster: sorted(net_ports[cluster])):
            named = net_ports[cluster]
            if len(named) > 1:
                places = ", ".join(f"{name} on {key} at {self.at(point)}" for name, (key, point) in sorted(named.items()))
                raise ModelError(f"{self.source}: labels of different ports lie on one net ({places})")

        for port in self.port_file.ports:
            if port.name not in port_nets:
                raise ModelError(f"{self.source}: port {port.name} has no label on {self.labels.searched} "
                                 f"in top cell {self.port_file.cell}")
            count = len(port_nets[port.name])
            if count > 1 and port.name not in self.port_file.joined:
                raise ModelError(f"{self.source}: port {port.name} labels {count} separate nets, and the port file "
                                 "does not list it as joined")
        return {cluster: name for cluster, named in net_ports.items() for name in named}

    # devices

    def device(self, box):
        place = f"gate at {self.at(box.p1)} to {self.at(box.p2)}"
        found = {}
        for side in SIDES:
            touching = kdb.Region(outside(box, side)) & self.sd
            if touching.is_empty():
                continue
            clusters = {self.net_at("SD", probe_point(box, side, piece.bbox())) for piece in touching.each()}
            if None in clusters:
                raise ModelError(f"{self.source}: no net found for the diffusion on the {side} side of the {place}")
            if len(clusters) > 1:
                raise ModelError(f"{self.source}: {place} has more than one source/drain net on its {side} side")
            found[side] = clusters.pop()

        if set(found) == {"left", "right"}:
            current, w, l, diffusion = "x", box.height(), box.width(), (found["left"], found["right"])
        elif set(found) == {"bottom", "top"}:
            current, w, l, diffusion = "y", box.width(), box.height(), (found["bottom"], found["top"])
        elif not found:
            raise ModelError(f"{self.source}: {place} has no source/drain diffusion beside it")
        else:
            sides = " and ".join(side for side in SIDES if side in found)
            plural = "s" if len(found) > 1 else ""
            raise ModelError(f"{self.source}: {place} has source/drain diffusion on its {sides} side{plural}, "
                             "not on two opposite sides")

        gate = kdb.Region(box)
        in_well = (gate - self.regions["NWELL"]).is_empty()
        out_of_well = (gate & self.regions["NWELL"]).is_empty()
        if in_well and (gate - self.regions["PSDM"]).is_empty():
            kind = "pfet"
        elif out_of_well and (gate - self.regions["NSDM"]).is_empty():
            kind = "nfet"
        elif not in_well and not out_of_well:
            raise ModelError(f"{self.source}: {place} lies partly in the n-well")
        else:
            implant = "psdm" if in_well else "nsdm"
            where = "inside" if in_well else "outside"
            raise ModelError(f"{self.source}: {place} is {where} the n-well but not wholly under {implant}")

        cluster = self.net_at("POLY", box.center())
        return kind, w, l, current, cluster, diffusion

    def devices(self):
        gates = (self.regions["DIFF"] & self.regions["POLY"]).merged()
        found = []
        for polygon in gates.each():
            if not polygon.is_box():
                box = polygon.bbox()
                raise ModelError(f"{self.source}: gate at {self.at(box.p1)} to {self.at(box.p2)} "
                                 "is not a rectangle")
            found.append((polygon.bbox(), self.device(polygon.bbox())))
        found.sort(key=lambda item: (item[0].center().y, item[0].center().x))
        return found

    # model

    def run(self):
        self.check_layers()
        for key in DRAWN:
            self.check_shapes(key)

        bound = self.flat("BOUND")
        if bound.is_empty():
            raise ModelError(f"{self.source}: no boundary on BOUND {self.calma['BOUND'][0]}/{self.calma['BOUND'][1]}")
        if bound.count() != 1 or not bound[0].is_box():
            raise ModelError(f"{self.source}: the boundary layer holds more than one rectangle")
        boundary = tuple(self.nm(value) for value in (bound[0].bbox().left, bound[0].bbox().bottom,
                                                       bound[0].bbox().right, bound[0].bbox().top))
        if boundary != self.port_file.boundary_nm:
            raise ModelError(f"{self.source}: boundary {list(boundary)} nm differs from "
                             f"{list(self.port_file.boundary_nm)} nm in the port file")

        self.extract()
        pieces = self.cut()
        names = self.name_ports()
        gates = self.devices()

        # unnamed nets by their leftmost, then lowest corner
        corner = {}
        order = {key: number for number, key in enumerate(DRAWN)}
        for key, box, cluster in pieces:
            if cluster is not None and cluster not in names:
                place = (box.left, box.bottom, order[key])
                corner[cluster] = min(corner.get(cluster, place), place)
        for number, cluster in enumerate(sorted(corner, key=corner.get), 1):
            names[cluster] = f"n{number}"

        rectangles = [Rectangle(key, *(self.nm(value) for value in (box.left, box.bottom, box.right, box.top)),
                                None if cluster is None else names[cluster])
                      for key, box, cluster in pieces]

        devices = []
        counts = Counter()
        for box, (kind, w, l, current, gate, diffusion) in gates:
            counts[kind] += 1
            prefix = "MN" if kind == "nfet" else "MP"
            devices.append(Device(f"{prefix}{counts[kind]}", kind, self.nm(w), self.nm(l),
                                  tuple(self.nm(value) for value in (box.left, box.bottom, box.right, box.top)),
                                  current, names[gate], tuple(names[cluster] for cluster in diffusion)))

        ports = [port.name for port in self.port_file.ports]
        others = sorted({name for name in names.values() if name not in ports}, key=lambda name: int(name[1:]))
        labels = [Label(name, metal, self.nm(point.x), self.nm(point.y))
                  for name in sorted(self.labels.found) for metal, _, point in self.labels.found[name]]
        return SliceModel(self.port_file.cell, boundary, list(self.port_file.ports), rectangles, devices,
                          ports + others, labels, self.port_file.joined)


def load_slice(gds_path, port_file_path, layer_map_path):
    return Loader(Path(gds_path), Path(port_file_path), Path(layer_map_path)).run()

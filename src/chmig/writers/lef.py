import argparse
import os
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from chmig.connectivity import Nets

from chmig.slicefile import (GRID_NM, Port, PortLabels, SliceFileError, load_layout, load_port_file,
                             read_json, um)

# lef name, then layer map keys for drawing, text and pin purposes
METALS = (
    ("li1", "LI", "LITXT", "LIPIN"),
    ("met1", "MET1", "MET1TXT", "MET1PIN"),
    ("met2", "MET2", "MET2TXT", "MET2PIN"),
    ("met3", "MET3", "MET3TXT", "MET3PIN"),
)
VIAS = (("li1", "MCON", "met1"), ("met1", "VIA1", "met2"), ("met2", "VIA2", "met3"))
BOUNDARY_KEY = "BOUND"
DIFF_KEY, TAP_KEY, POLY_KEY, CONTACT_KEY = "DIFF", "TAP", "POLY", "CONT"
ANTENNA_USES = ("SIGNAL", "CLOCK")


class LefError(SliceFileError):
    pass


@dataclass
class Pin:
    port: Port
    rects: dict = field(default_factory=dict)
    more_ports: list = field(default_factory=list)
    gate_area_um2: float = 0.0
    diff_area_um2: float = 0.0


@dataclass
class Macro:
    name: str
    size_nm: tuple
    pins: list
    obstructions: dict


# inputs

def load_layer_map(path):
    data = read_json(path, "layer map")
    if not isinstance(data, dict):
        raise LefError(f"{path}: layer map is not a JSON object")
    needed = [key for _, *keys in METALS for key in keys]
    needed += [via for _, via, _ in VIAS] + [BOUNDARY_KEY, DIFF_KEY, TAP_KEY, POLY_KEY, CONTACT_KEY]
    layers = {}
    for key in needed:
        entry = data.get(key)
        if entry is None:
            raise LefError(f"{path}: layer map has no {key}")
        calma = entry.get("calma") if isinstance(entry, dict) else None
        if not (isinstance(calma, list) and len(calma) == 2
                and all(isinstance(number, int) and number >= 0 for number in calma)):
            raise LefError(f"{path}: layer map entry {key} has no [layer, datatype] under 'calma'")
        layers[key] = tuple(calma)
    return layers


# geometry

class Grid:
    def __init__(self, layout, source):
        self.dbu_nm = layout.dbu * 1000.0
        step = GRID_NM / self.dbu_nm
        if step < 1 or abs(step - round(step)) > 1e-9:
            raise LefError(f"{source}: database unit {layout.dbu} um does not divide the {GRID_NM} nm grid")
        self.step = round(step)
        self.source = source

    def nm(self, value):
        return value // self.step * GRID_NM

    def at(self, point):
        return f"({point.x * self.dbu_nm / 1000:g}, {point.y * self.dbu_nm / 1000:g}) um"

    def check_region(self, region, lef_name):
        for polygon in region.each():
            for point in list(polygon.each_point_hull()) + [
                    point for hole in range(polygon.holes()) for point in polygon.each_point_hole(hole)]:
                if point.x % self.step or point.y % self.step:
                    raise LefError(f"{self.source}: {lef_name} vertex {self.at(point)} is off the {GRID_NM} nm grid")


def rectangles(region, grid, lef_name):
    rects = []
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    for polygon in pieces.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise LefError(f"{grid.source}: {lef_name} shape near {grid.at(box.p1)} is not Manhattan "
                           f"and cannot be written as RECT")
        rects.append((grid.nm(box.left), grid.nm(box.bottom), grid.nm(box.right), grid.nm(box.top)))
    return sorted(rects, key=lambda rect: (rect[1], rect[0], rect[3], rect[2]))


def find_layer(layout, calma):
    return layout.find_layer(db.LayerInfo(*calma))


def boundary_box(layout, top, layer_map, grid, ports_file, port_boundary):
    calma = layer_map[BOUNDARY_KEY]
    index = find_layer(layout, calma)
    region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    if region.is_empty():
        raise LefError(f"{grid.source}: no boundary shape on layer {BOUNDARY_KEY} ({calma[0]}/{calma[1]})")
    region.merge()
    grid.check_region(region, "boundary")
    if region.count() != 1 or not region[0].is_box():
        raise LefError(f"{grid.source}: the boundary layer holds more than one rectangle")
    box = region[0].bbox()
    drawn = (grid.nm(box.left), grid.nm(box.bottom), grid.nm(box.right), grid.nm(box.top))
    if drawn != port_boundary:
        raise LefError(f"{grid.source}: boundary {list(drawn)} nm differs from {list(port_boundary)} nm "
                       f"in {ports_file}")
    return drawn


# nets across li1 to met3, extracted only when one port's labels sit on separate shapes
class NetProbe:
    def __init__(self, layout, top, layer_map):
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for lef_name, drawing, _, _ in METALS:
            self.layers[lef_name] = self.netlist.make_layer(layout.layer(db.LayerInfo(*layer_map[drawing])), lef_name)
        for lower, via, upper in VIAS:
            cut = self.netlist.make_layer(layout.layer(db.LayerInfo(*layer_map[via])), via)
            self.netlist.connect(cut)
            self.netlist.connect(self.layers[lower], cut)
            self.netlist.connect(cut, self.layers[upper])
        for region in self.layers.values():
            self.netlist.connect(region)
        self.netlist.extract_netlist()

    def net(self, lef_name, point):
        net = self.netlist.probe_net(self.layers[lef_name], point)
        return None if net is None else net.cluster_id


# nets from diffusion and poly up to met3, for the antenna areas of signal pins
class DeviceNets:
    def __init__(self, layout, top, layer_map):
        self.nets = Nets(layout, top, lambda key: layout.layer(db.LayerInfo(*layer_map[key])))
        self.metal_keys = {lef_name: key for lef_name, key, _, _ in METALS}

    def areas(self, pieces, source, port_name):
        nets = {}
        for piece in pieces:
            trapezoids = piece.region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
            point = next(trapezoids.each()).bbox().center()
            net = self.nets.net(self.metal_keys[piece.metal], point)
            if net is None:
                raise LefError(f"{source}: no net found under the {piece.metal} of port {port_name}")
            nets[net.cluster_id] = net

        gate = db.Region()
        source_drain = db.Region()
        for net in nets.values():
            gate += self.nets.shapes(net, "GATE")
            source_drain += self.nets.shapes(net, "SD")
        scale = self.nets.dbu * self.nets.dbu
        return gate.merged().area() * scale, source_drain.merged().area() * scale


def build_macro(layout, top, port_file, layer_map, source="layout", ports_source="port file"):
    grid = Grid(layout, source)

    if top.name != port_file.cell:
        raise LefError(f"{source}: top cell {top.name} differs from cell {port_file.cell} in {ports_source}")

    boundary = boundary_box(layout, top, layer_map, grid, ports_source, port_file.boundary_nm)
    if boundary[:2] != (0, 0):
        raise LefError(f"{source}: boundary {list(boundary)} nm must start at the origin")

    # labels are read before flattening, because only top-cell labels are ports
    layers = [(lef_name, key, layer_map[key]) for lef_name, *keys in METALS for key in keys]
    labels = PortLabels(layout, top, layers, source, grid.at)
    layout = layout.dup()
    top = layout.cell(top.cell_index())
    layout.flatten(top.cell_index(), -1, True)

    # merged metal per layer
    metal = {}
    for lef_name, drawing, _, _ in METALS:
        index = find_layer(layout, layer_map[drawing])
        region = db.Region(top.shapes(index)) if index is not None else db.Region()
        grid.check_region(region, lef_name)
        metal[lef_name] = region.merged()

    # pin shapes
    probe = None
    pins = []
    signals = []
    taken = {lef_name: db.Region() for lef_name in metal}
    owners = {}
    for port in port_file.ports:
        pieces = labels.pieces(port.name, metal)

        groups = [pieces]
        if len(pieces) > 1:
            if probe is None:
                probe = NetProbe(layout, top, layer_map)
            nets = [probe.net(piece.metal, piece.point) for piece in pieces]
            if len(set(nets)) != 1 or None in nets:
                if port.name not in port_file.joined or None in nets:
                    where = ", ".join(f"{piece.metal} {grid.at(piece.point)}" for piece in pieces)
                    raise LefError(f"{source}: port {port.name} is labelled on shapes that are not connected: {where}")

                # a joined port gets one PORT for each piece, and the level above connects them
                by_net = {}
                for net, piece in zip(nets, pieces):
                    by_net.setdefault(net, []).append(piece)
                groups = [by_net[net] for net in sorted(by_net, key=lambda net: min(
                    (piece.point.y, piece.point.x) for piece in by_net[net]))]

        pin = Pin(port)
        for piece in pieces:
            for other, region in owners.get(piece.metal, []):
                if other != port.name and not (region & piece.region).is_empty():
                    raise LefError(f"{source}: ports {other} and {port.name} label the same {piece.metal} shape")
            owners.setdefault(piece.metal, []).append((port.name, piece.region))
            taken[piece.metal] += piece.region
        for number, group in enumerate(groups):
            rects = pin.rects if number == 0 else {}
            for lef_name, _, _, _ in METALS:
                owned = db.Region()
                for piece in group:
                    if piece.metal == lef_name:
                        owned += piece.region
                if not owned.is_empty():
                    rects[lef_name] = rectangles(owned.merged(), grid, lef_name)
            if number:
                pin.more_ports.append(rects)
        pins.append(pin)
        if port.use in ANTENNA_USES:
            signals.append((pin, pieces))

    # antenna areas of signal and clock pins
    if signals:
        devices = DeviceNets(layout, top, layer_map)
        for pin, pieces in signals:
            pin.gate_area_um2, pin.diff_area_um2 = devices.areas(pieces, source, pin.port.name)

    # everything else is an obstruction
    obstructions = {}
    for lef_name, region in metal.items():
        rest = region - taken[lef_name]
        if not rest.is_empty():
            obstructions[lef_name] = rectangles(rest, grid, lef_name)

    size = (boundary[2] - boundary[0], boundary[3] - boundary[1])
    return Macro(top.name, size, pins, obstructions)


# output

def rect_lines(rects, indent):
    return [f"{indent}RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;" for x0, y0, x1, y1 in rects]


def format_lef(macro):
    lines = [
        f"# generated by chmig lef from the layout of {macro.name}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {macro.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  FOREIGN {macro.name} 0.000 0.000 ;",
        f"  SIZE {um(macro.size_nm[0])} BY {um(macro.size_nm[1])} ;",
        "  SYMMETRY X Y ;",
    ]
    for pin in macro.pins:
        lines += [
            f"  PIN {pin.port.name}",
            f"    DIRECTION {pin.port.direction} ;",
            f"    USE {pin.port.use} ;",
        ]
        if pin.gate_area_um2 > 0:
            lines.append(f"    ANTENNAGATEAREA {pin.gate_area_um2:.6f} ;")
        if pin.diff_area_um2 > 0:
            lines.append(f"    ANTENNADIFFAREA {pin.diff_area_um2:.6f} ;")
        for port_rects in [pin.rects] + pin.more_ports:
            lines.append("    PORT")
            for lef_name, rects in port_rects.items():
                lines.append(f"      LAYER {lef_name} ;")
                lines += rect_lines(rects, "        ")
            lines.append("    END")
        lines.append(f"  END {pin.port.name}")
    if macro.obstructions:
        lines.append("  OBS")
        for lef_name, rects in macro.obstructions.items():
            lines.append(f"    LAYER {lef_name} ;")
            lines += rect_lines(rects, "      ")
        lines.append("  END")
    lines += [f"END {macro.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, ports_path, layer_map_path, output):
    output = Path(output)

    # an old view must not outlive a failed run
    if output.is_dir():
        raise LefError(f"{output}: is a folder")
    output.unlink(missing_ok=True)

    layer_map = load_layer_map(layer_map_path)
    port_file = load_port_file(ports_path)
    layout, top = load_layout(gds_path)
    macro = build_macro(layout, top, port_file, layer_map, source=str(gds_path), ports_source=str(ports_path))
    text = format_lef(macro)

    output.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=output.parent, prefix=f".{output.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, output)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return macro


def cli(argv):
    parser = argparse.ArgumentParser(prog="chmig lef", description="write a LEF macro from a slice GDS")
    parser.add_argument("gds", help="slice layout")
    parser.add_argument("--ports", required=True, help="port file written next to the GDS")
    parser.add_argument("--layermap", required=True, help="layer map of the rule reader")
    parser.add_argument("-o", "--output", required=True, help="LEF file to write")
    try:
        args = parser.parse_args(argv)
    except SystemExit as exit:
        return exit.code if isinstance(exit.code, int) else 2

    try:
        macro = write_lef(args.gds, args.ports, args.layermap, args.output)
    except SliceFileError as error:
        print(f"chmig lef: {error}", file=sys.stderr)
        return 1
    print(f"chmig lef: wrote {args.output} ({macro.name}, {len(macro.pins)} pins)")
    return 0

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from chmig.rules.table import RuleError, RuleTable
from chmig.slicefile import GRID_NM, PortLabels, SliceFileError, load_layout, load_port_file, um

# pin metal, its drawing layer and the layers a port label may sit on
PIN_METALS = (
    ("li1", "LI", ("LITXT", "LIPIN", "LI")),
    ("met1", "MET1", ("MET1TXT", "MET1PIN", "MET1")),
)
PC_LAYERS = {"met2": "MET2", "met3": "MET3"}


class PinError(SliceFileError):
    pass


def snap_up_half(doubled):
    """Half of a doubled length in nm, rounded up to the grid."""
    return -(-doubled // (2 * GRID_NM)) * GRID_NM


# inputs

def grid_nm(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PinError(f"{where} must be a number of um, not {value!r}")
    nanometres = round(value * 1000)
    if abs(nanometres - value * 1000) > 1e-6 or nanometres % GRID_NM:
        raise PinError(f"{where} = {value} um is off the {GRID_NM} nm grid")
    return nanometres


@dataclass
class Template:
    name: str
    rule_set: str
    pc_layer: str
    pc_offset: int
    pc_width: int
    pitch: int
    offset: int


def load_template(path):
    path = Path(path)
    if not path.is_file():
        raise PinError(f"{path}: no template")
    try:
        data = tomllib.loads(path.read_bytes().decode())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PinError(f"{path}: not a template: {error}") from None

    def table(key, names):
        part = data.get(key)
        if not isinstance(part, dict):
            raise PinError(f"{path}: template has no [{key}]")
        for name in names:
            if name not in part:
                raise PinError(f"{path}: template has no '{key}.{name}'")
        return part

    for key in ("name", "rule_set"):
        if not isinstance(data.get(key), str):
            raise PinError(f"{path}: template has no '{key}'")
    power_clock = table("power_clock", ("layer", "offset_um", "width_um"))
    routing = table("routing", ("met2_pitch_um", "met2_offset_um"))

    layer = power_clock["layer"]
    if layer not in PC_LAYERS:
        raise PinError(f"{path}: power_clock.layer is {layer!r}, not met2 or met3")
    pc_offset = grid_nm(power_clock["offset_um"], f"{path}: power_clock.offset_um")
    pc_width = grid_nm(power_clock["width_um"], f"{path}: power_clock.width_um")
    if pc_width <= 0 or pc_width % (2 * GRID_NM):
        raise PinError(f"{path}: power_clock.width_um = {power_clock['width_um']} um puts the track edges "
                       f"off the {GRID_NM} nm grid")
    pitch = grid_nm(routing["met2_pitch_um"], f"{path}: routing.met2_pitch_um")
    offset = grid_nm(routing["met2_offset_um"], f"{path}: routing.met2_offset_um")
    if pitch <= 0:
        raise PinError(f"{path}: routing.met2_pitch_um must be positive")
    if offset < 0:
        raise PinError(f"{path}: routing.met2_offset_um must not be negative")
    return Template(data["name"], data["rule_set"], layer, pc_offset, pc_width, pitch, offset)


@dataclass
class Limits:
    """Rule values in nm, each looked up by rule name and layer types."""

    via1: int
    m1_via1: tuple
    m2_via1: tuple
    mcon: int
    m1_mcon: tuple
    m1_space: int
    m2_space: int

    @classmethod
    def from_table(cls, table):
        r = table.rule
        # the tech file gives via1 one border for both metals, which is via.4a and met2.4
        border = table.contact("via1").border
        return cls(
            via1=r("via.1a", "via1"),
            m1_via1=(border, r("via.5a", "via1", "m1")),
            m2_via1=(border, r("met2.5", "via1", "m2")),
            mcon=r("mcon.1", "mcon"),
            m1_mcon=(r("met1.4", "mcon", "m1"), r("met1.5", "mcon", "m1")),
            m1_space=r("met1.2", "m1", "m1"),
            m2_space=r("met2.2", "m2", "m2"),
        )


# geometry

@dataclass
class Pad:
    """Metal a router draws around one cut, in either orientation."""

    cut: int
    enclosure: tuple
    space: int

    def orientations(self):
        side, end = self.enclosure
        return {(side, end), (end, side)}


@dataclass
class Verdict:
    port: str
    landing: tuple = None
    sites: int = 0
    tracks: tuple = ()
    reason: str = ""


class Check:
    def __init__(self, layout, top, port_file, template, table, source="layout"):
        self.source = source
        self.port_file = port_file
        self.limits = Limits.from_table(table)

        dbu_nm = layout.dbu * 1000.0
        scale = round(1 / dbu_nm)
        if scale < 1 or abs(scale * dbu_nm - 1) > 1e-9:
            raise PinError(f"{source}: database unit {layout.dbu} um does not divide 1 nm")
        self.scale = scale
        self.step = GRID_NM * scale
        # region edges are kept this far off the grid, so that no grid point sits on one
        self.slack = 2 * scale

        if top.name != port_file.cell:
            raise PinError(f"{source}: top cell {top.name} differs from cell {port_file.cell} in the port file")

        # labels are read before flattening, because only top-cell labels are ports
        layers = [(metal, key, table.layer(key)) for metal, _, keys in PIN_METALS for key in keys]
        self.labels = PortLabels(layout, top, layers, source, self.at)

        layout = layout.dup()
        top = layout.cell(top.cell_index())
        layout.flatten(top.cell_index(), -1, True)

        def merged(key):
            index = layout.find_layer(kdb.LayerInfo(*table.layer(key)))
            region = kdb.Region() if index is None else kdb.Region(top.shapes(index)).merged()
            self.check_grid(region, key)
            return region

        self.metal = {metal: merged(key) for metal, key, _ in PIN_METALS}
        self.met2 = merged("MET2")
        self.mcon = merged("MCON")
        self.pc_metal = merged(PC_LAYERS[template.pc_layer])

        bound = merged("BOUND")
        if bound.is_empty():
            raise PinError(f"{source}: no boundary on BOUND {table.layer('BOUND')}")
        if bound.count() != 1 or not bound[0].is_box():
            raise PinError(f"{source}: the boundary layer holds more than one rectangle")
        self.boundary = bound[0].bbox()
        drawn = tuple(value // scale for value in (self.boundary.left, self.boundary.bottom,
                                                   self.boundary.right, self.boundary.top))
        if drawn != port_file.boundary_nm:
            raise PinError(f"{source}: boundary {list(drawn)} nm differs from {list(port_file.boundary_nm)} nm "
                           "in the port file")

        left, bottom, top_y = self.boundary.left, self.boundary.bottom, self.boundary.top
        pc_x = left + template.pc_offset * scale
        pc_half = template.pc_width * scale // 2
        self.pc_box = kdb.Box(pc_x - pc_half, bottom, pc_x + pc_half, top_y)
        if not (kdb.Region(self.pc_box) - self.pc_metal).is_empty():
            raise PinError(f"{source}: no {template.pc_layer} PC track drawn at x = {um(template.pc_offset)} um, "
                           f"{um(template.pc_width)} um wide, as the template places it")

        self.tracks = []
        k = -(template.offset // template.pitch)
        while left + (template.offset + k * template.pitch) * scale <= self.boundary.right:
            self.tracks.append((k, left + (template.offset + k * template.pitch) * scale))
            k += 1
        if not self.tracks:
            raise PinError(f"{source}: no met2 track crosses the slice")

        limits = self.limits
        self.via1_m1 = Pad(limits.via1, limits.m1_via1, limits.m1_space)
        self.mcon_m1 = Pad(limits.mcon, limits.m1_mcon, limits.m1_space)
        self.via1_m2 = Pad(limits.via1, limits.m2_via1, limits.m2_space)

    def check_grid(self, region, key):
        for polygon in region.each():
            points = list(polygon.each_point_hull())
            for hole in range(polygon.holes()):
                points += list(polygon.each_point_hole(hole))
            for point in points:
                if point.x % self.step or point.y % self.step:
                    raise PinError(f"{self.source}: {key} vertex {self.at(point)} is off the {GRID_NM} nm grid")

    def at(self, point):
        return f"({um(point.x // self.scale)}, {um(point.y // self.scale)}) um"

    # Each limit below is snapped up to the grid first, which is exact because every edge and every
    # candidate centre is on the grid. Regions are then sized short of the limit by the slack, so a
    # grid point on the limit stays inside and no allowed set collapses to a line.

    def inside(self, region, half_x, half_y):
        """Centres whose box of these half sizes lies on the region."""
        if region.is_empty():
            return kdb.Region()
        dx, dy = half_x * self.scale - self.slack, half_y * self.scale - self.slack
        frame = kdb.Region(region.bbox().enlarged(dx + self.step, dy + self.step))
        return frame - (frame - region).sized(dx, dy, 2)

    def near(self, region, half_x, half_y):
        """Centres whose box of these half sizes overlaps the region."""
        return region.sized(half_x * self.scale - self.slack, half_y * self.scale - self.slack, 2)

    def pad_allowed(self, pad, others):
        # sized grows a box with square corners, which is stricter than the kit's euclidean
        # spacing near a corner, and is accepted for a landing search
        allowed = kdb.Region()
        for side_x, side_y in pad.orientations():
            edge_x = snap_up_half(pad.cut + 2 * side_x + pad.space)
            edge_y = snap_up_half(pad.cut + 2 * side_y + pad.space)
            shape_x = snap_up_half(pad.cut + 2 * side_x + 2 * pad.space)
            shape_y = snap_up_half(pad.cut + 2 * side_y + 2 * pad.space)
            room = self.inside(kdb.Region(self.boundary), edge_x, edge_y)
            allowed += room - self.near(others, shape_x, shape_y)
        return allowed.merged()

    def sites(self, region):
        """Grid points of the region on each met2 track, as (track, x, [(y_low, y_high)])."""
        found = []
        for k, x in self.tracks:
            line = kdb.Region(kdb.Box(x - self.scale, self.boundary.bottom, x + self.scale, self.boundary.top))
            spans = []
            for polygon in (region & line).each():
                box = polygon.bbox()
                low = -(-box.bottom // self.step) * self.step
                high = box.top // self.step * self.step
                if low <= high:
                    spans.append((low, high))
            if spans:
                found.append((k, x, sorted(spans)))
        return found

    # pins

    def judge(self, port):
        pieces = self.labels.pieces(port.name, self.metal)
        verdict = Verdict(port.name)

        under = [piece for piece in pieces if not (piece.region & kdb.Region(self.pc_box)).is_empty()]
        if under:
            verdict.reason = (f"{under[0].metal} lies under the PC track (x {um(self.pc_box.left // self.scale)} "
                              f"to {um(self.pc_box.right // self.scale)} um)")
            return verdict

        # met1 of the pin's own net, which a pad may touch
        own = kdb.Region()
        for piece in pieces:
            if piece.metal == "met1":
                own += piece.region
            else:
                own += self.metal["met1"].overlapping(self.mcon.overlapping(piece.region))
        others = self.metal["met1"] - own

        met2_allowed = self.pad_allowed(self.via1_m2, self.met2)
        stages = {"cut": kdb.Region(), "met1": kdb.Region(), "met2": kdb.Region()}
        for piece in pieces:
            if piece.metal == "met1":
                cut, pads = self.limits.via1, (self.via1_m1,)
            else:
                cut, pads = self.limits.mcon, (self.via1_m1, self.mcon_m1)
            half = snap_up_half(cut)
            region = self.inside(piece.region, half, half)
            stages["cut"] += region
            for pad in pads:
                region &= self.pad_allowed(pad, others)
            stages["met1"] += region
            stages["met2"] += region & met2_allowed

        cut_sites = self.sites(stages["cut"])
        if not cut_sites:
            kinds = " or ".join(sorted({
                f"{um(self.limits.via1)} um via1" if piece.metal == "met1" else f"{um(self.limits.mcon)} um mcon"
                for piece in pieces}))
            verdict.reason = f"no met2 track crosses the pin's metal with room for a {kinds} cut"
            return verdict
        tracks = ", ".join(str(k) for k, _, _ in cut_sites)
        met1_sites = self.sites(stages["met1"])
        if not met1_sites:
            verdict.reason = (f"the cut fits on met2 track {tracks}, but no met1 pad there keeps met1.2 "
                              f"({um(self.limits.m1_space)} um) from other met1 and "
                              f"{um(snap_up_half(self.limits.m1_space))} um from the boundary")
            return verdict
        tracks = ", ".join(str(k) for k, _, _ in met1_sites)
        final = self.sites(stages["met2"])
        if not final:
            verdict.reason = (f"the cut and met1 pad fit on met2 track {tracks}, but no met2 pad there keeps "
                              f"met2.2 ({um(self.limits.m2_space)} um) from met2 and "
                              f"{um(snap_up_half(self.limits.m2_space))} um from the boundary")
            return verdict

        k, x, spans = final[0]
        verdict.landing = (k, x // self.scale, spans[0][0] // self.scale)
        verdict.tracks = tuple(k for k, _, _ in final)
        verdict.sites = sum((high - low) // self.step + 1 for _, _, spans in final for low, high in spans)
        return verdict

    def run(self):
        signals = [port for port in self.port_file.ports if port.use == "SIGNAL"]
        if not signals:
            raise PinError(f"{self.source}: the port file lists no signal ports")
        return [self.judge(port) for port in signals]


def load_rules(path):
    try:
        table = RuleTable.load(path)
        table.layer("BOUND")
        return table
    except RuleError as error:
        raise PinError(str(error)) from None
    except (KeyError, TypeError, AttributeError) as error:
        raise PinError(f"{path}: not a rule table: missing or malformed {error}") from None


def check_pins(gds_path, ports_path, template_path, rules_path):
    template = load_template(template_path)
    table = load_rules(rules_path)
    if table.name != template.rule_set:
        raise PinError(f"{template_path}: template {template.name} uses rule set {template.rule_set}, "
                       f"not {table.name} of {rules_path}")
    port_file = load_port_file(ports_path)
    for key, expected in (("template", template.name), ("rule_set", table.name)):
        named = getattr(port_file, key)
        if named is not None and named != expected:
            raise PinError(f"{ports_path}: slice was drawn with {key} {named}, not {expected}")
    layout, top = load_layout(gds_path)
    try:
        return Check(layout, top, port_file, template, table, source=str(gds_path)).run()
    except RuleError as error:
        raise PinError(f"{rules_path}: {error}") from None


def cli(argv):
    parser = argparse.ArgumentParser(prog="chmig pins",
                                     description="find a via1 landing on the met2 grid for every signal pin")
    parser.add_argument("gds", help="slice layout")
    parser.add_argument("--ports", required=True, help="port file written next to the GDS")
    parser.add_argument("--template", required=True, help="template with the [routing] met2 grid")
    parser.add_argument("--rules", required=True, help="rule table of the template's rule set")
    try:
        args = parser.parse_args(argv)
    except SystemExit as exit:
        return exit.code if isinstance(exit.code, int) else 2

    try:
        verdicts = check_pins(args.gds, args.ports, args.template, args.rules)
    except SliceFileError as error:
        print(f"chmig pins: {error}", file=sys.stderr)
        return 2

    failed = []
    for verdict in verdicts:
        if verdict.landing is None:
            failed.append(verdict.port)
            print(f"chmig pins: {args.gds}: {verdict.port}: {verdict.reason}", file=sys.stderr)
            continue
        k, x, y = verdict.landing
        tracks = ", ".join(str(track) for track in verdict.tracks)
        sites = f"{verdict.sites} site" + ("s" if verdict.sites != 1 else "")
        print(f"{verdict.port}: via1 at ({um(x)}, {um(y)}) um on met2 track {k} ({sites} on track {tracks})")
    if failed:
        print(f"chmig pins: {args.gds}: no via1 landing for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from chmig.rules.table import RuleError, RuleTable
from chmig.slicefile import SliceFileError, load_layout, load_port_file, um

UNCHECKED = Path(__file__).resolve().parents[3] / "rules" / "unchecked.toml"

# layers the Magic types come from, and layers that no rule of the table reads
DRAWN = ("DIFF", "TAP", "POLY", "CONT", "LI", "MCON", "MET1", "VIA1", "MET2", "VIA2", "MET3", "NWELL",
         "NSDM", "PSDM", "STDCELL")
PASSIVE = ("BOUND", "NPC")

# contact types with the table contact that gives their border
CONTACTS = {"ndc": "licon", "pdc": "licon", "nsc": "licon", "psc": "licon", "pc": "licon",
            "mcon": "mcon", "via1": "via1", "via2": "via2"}

# derived types by the mask word that names them in the report
MASK = {
    "ndiff": "diff", "pdiff": "diff", "nfet": "diff", "scnfet": "diff", "pfet": "diff", "scpfet": "diff",
    "nsd": "tap", "psd": "tap", "poly": "poly", "ndc": "licon", "pdc": "licon", "nsc": "licon",
    "psc": "licon", "pc": "licon", "li": "li", "mcon": "mcon", "m1": "met1", "via1": "via1", "m2": "met2",
    "via2": "via2", "m3": "met3", "nwell": "nwell",
}
GATES = ("nfet", "scnfet", "pfet", "scpfet")

SQUARE = kdb.Metrics.Square
TOUCHING = kdb.ZeroDistanceMode.IncludeZeroDistanceWhenTouching


class CheckError(Exception):
    pass


@dataclass
class Shortfall:
    name: str
    what: str
    x: int
    y: int
    measured: float
    required: float
    unit: str = "um"
    text: str = None

    @property
    def share(self):
        if self.text is not None and self.required == 0:
            return 1.0
        return abs(self.required - self.measured) / self.required

    def line(self):
        if self.unit == "um2":
            values = f"{self.measured / 1e6:.4f} um2, required {self.required / 1e6:.4f} um2"
        elif self.text is not None:
            values = self.text
        else:
            values = f"{self.measured / 1000:.3f} um, required {self.required / 1000:.3f} um"
        return f"{self.name} ({self.what}) at ({um(self.x)}, {um(self.y)}) um: {values}"


# unchecked rules

def load_unchecked(path, table):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no list of unchecked rules")
    try:
        data = tomllib.loads(path.read_bytes().decode())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: not a list of unchecked rules: {error}") from None
    groups = data.get("unchecked")
    if not isinstance(groups, list) or not groups:
        raise CheckError(f"{path}: no [[unchecked]] groups")

    names = {rule["name"] for rule in table.rules}
    keys = {rule["key"] for rule in table.rules}
    reasons = {}
    for number, group in enumerate(groups, 1):
        reason, entries = group.get("reason"), group.get("rules")
        if not isinstance(reason, str) or not reason.strip():
            raise CheckError(f"{path}: group {number} gives no reason")
        if not isinstance(entries, list) or not entries or not all(isinstance(entry, str) for entry in entries):
            raise CheckError(f"{path}: group {number} lists no rules")
        for entry in entries:
            if entry not in names and entry not in keys:
                raise CheckError(f"{path}: '{entry}' is neither a rule name nor a key of table {table.name}")
            if entry in reasons:
                raise CheckError(f"{path}: '{entry}' is listed twice")
            reasons[entry] = reason.strip()
    return reasons


# drawing

class Drawing:
    """Flattened layers of one GDS and the Magic types derived from them, in database units."""

    def __init__(self, layout, top, table, source):
        self.source = source
        self.table = table
        dbu_nm = layout.dbu * 1000.0
        self.scale = round(1 / dbu_nm)
        if self.scale < 1 or abs(self.scale * dbu_nm - 1) > 1e-9:
            raise CheckError(f"{source}: database unit {layout.dbu} um does not divide 1 nm")

        layout = layout.dup()
        top = layout.cell(top.cell_index())
        layout.flatten(top.cell_index(), -1, True)
        self.layers = {}
        self.read_layers(layout, top)
        self.types = self.derive()

    def at(self, box):
        centre = box.center()
        return centre.x // self.scale, centre.y // self.scale

    def read_layers(self, layout, top):
        by_calma = {calma: name for name, calma in self.table.layers.items()}
        read = set(DRAWN + PASSIVE)
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            shapes = top.shapes(index)
            drawn = kdb.Region(shapes)
            name = by_calma.get((info.layer, info.datatype))
            if drawn.is_empty():
                continue
            if name is None:
                raise CheckError(f"{self.source}: layer {info.layer}/{info.datatype} holds shapes and is not in "
                                 f"the layer map of table {self.table.name}")
            # labels and pin boxes carry no rule of the table
            if name in read:
                self.layers[name] = drawn.merged()
            elif not name.endswith(("TXT", "PIN")):
                raise CheckError(f"{self.source}: layer {name} ({info.layer}/{info.datatype}) holds shapes, "
                                 "and no type the check derives comes from it")
        for name in DRAWN + PASSIVE:
            self.layers.setdefault(name, kdb.Region())
        if all(self.layers[name].is_empty() for name in DRAWN):
            raise CheckError(f"{self.source}: top cell {top.name} holds no shape on a layer the check reads")

        for name, region in self.layers.items():
            for polygon in region.each():
                if not polygon.is_rectilinear():
                    raise CheckError(f"{self.source}: {name} shape at {self.place(polygon.bbox())} is not "
                                     "rectilinear")

    def place(self, box):
        x, y = self.at(box)
        return f"({um(x)}, {um(y)}) um"

    def fail(self, region, text):
        if not region.is_empty():
            box = next(region.each()).bbox()
            raise CheckError(f"{self.source}: {text} at {self.place(box)}")

    def derive(self):
        layer = self.layers
        diff, tap, poly, cut = layer["DIFF"], layer["TAP"], layer["POLY"], layer["CONT"]
        nsdm, psdm, standard = layer["NSDM"], layer["PSDM"], layer["STDCELL"]

        self.fail(diff & tap, "diff overlaps tap")
        self.fail((diff + tap) - nsdm - psdm, "diffusion lies under no implant")
        self.fail((diff + tap) & nsdm & psdm, "diffusion lies under both nsdm and psdm")
        self.fail(poly & tap, "poly crosses tap")

        gate = poly & diff
        ngate, pgate = gate & nsdm, gate & psdm
        types = {
            "nfet": ngate - standard, "scnfet": ngate & standard,
            "pfet": pgate - standard, "scpfet": pgate & standard,
        }

        # a licon belongs to the one area it lands on
        areas = {"ndc": diff & nsdm, "pdc": diff & psdm, "nsc": tap & nsdm, "psc": tap & psdm, "pc": poly - diff}
        cuts = {name: kdb.Region() for name in areas}
        for polygon in cut.each():
            single = kdb.Region(polygon)
            found = [name for name, area in areas.items() if not (single & area).is_empty()]
            if not found:
                raise CheckError(f"{self.source}: licon at {self.place(polygon.bbox())} lands on no diff, "
                                 "tap or poly")
            if len(found) > 1:
                raise CheckError(f"{self.source}: licon at {self.place(polygon.bbox())} lands on "
                                 f"{' and '.join(found)} at once")
            cuts[found[0]] += single
        types.update(cuts)

        types["ndiff"] = (diff & nsdm) - poly - cuts["ndc"]
        types["pdiff"] = (diff & psdm) - poly - cuts["pdc"]
        types["nsd"] = (tap & nsdm) - cuts["nsc"]
        types["psd"] = (tap & psdm) - cuts["psc"]
        types["poly"] = poly - diff - cuts["pc"]

        types["mcon"] = layer["MCON"]
        types["via1"] = layer["VIA1"]
        types["via2"] = layer["VIA2"]
        self.tiles = {name: self.tile(name, region) for name, region in types.items() if name in CONTACTS}
        types["li"] = layer["LI"] - cut - layer["MCON"]
        types["m1"] = layer["MET1"] - self.tiles["mcon"] - self.tiles["via1"]
        types["m2"] = layer["MET2"] - self.tiles["via1"] - self.tiles["via2"]
        types["m3"] = layer["MET3"] - self.tiles["via2"]
        types["nwell"] = layer["NWELL"]
        return {name: region.merged() for name, region in types.items()}

    def tile(self, name, cuts):
        border = self.table.contact(CONTACTS[name]).border * self.scale
        return cuts.sized(border) if border else cuts


# measurements

def gap(low_a, high_a, low_b, high_b):
    return max(0, max(low_a, low_b) - min(high_a, high_b))


def pair_distance(pair):
    """Square-metric distance between the two edges of an edge pair."""
    first, second = pair.first.bbox(), pair.second.bbox()
    return max(gap(first.left, first.right, second.left, second.right),
               gap(first.bottom, first.top, second.bottom, second.top))


def normal(edge):
    """Unit normal on the outer side of a region edge, which klayout keeps on the left."""
    dx, dy = edge.dx(), edge.dy()
    return (-(dy > 0) + (dy < 0), (dx > 0) - (dx < 0))


def strip(edge, reach):
    nx, ny = normal(edge)
    box = kdb.Box(edge.p1, edge.p2)
    return kdb.Box(min(box.left, box.left + nx * reach), min(box.bottom, box.bottom + ny * reach),
                   max(box.right, box.right + nx * reach), max(box.top, box.top + ny * reach))


def depth(edge, stop, reach):
    """How far the side of the edge stays clear of stop, across the whole edge, up to reach."""
    nx, ny = normal(edge)
    hits = kdb.Region(strip(edge, reach)) & stop
    if hits.is_empty():
        return None
    line = edge.p1.x if nx else edge.p1.y
    found = reach
    for polygon in hits.each():
        box = polygon.bbox()
        if nx > 0:
            found = min(found, box.left - line)
        elif nx < 0:
            found = min(found, line - box.right)
        elif ny > 0:
            found = min(found, box.bottom - line)
        else:
            found = min(found, line - box.top)
    return found


class Check:
    def __init__(self, drawing, table, unchecked):
        self.drawing = drawing
        self.table = table
        self.unchecked = unchecked
        self.scale = drawing.scale
        self.cache = {}
        self.frame = None
        self.shortfalls = []
        self.checked = []
        self.masked = []
        self.listed = {}
        self.unaccounted = []

    # type lists

    def derived(self, names):
        return tuple(name for name in self.drawing.types if name in names)

    def region(self, names):
        names = tuple(sorted(names))
        if names not in self.cache:
            # a via joins its metals as a tile of cut and border, and stands alone as its cut
            cuts_only = all(name in CONTACTS for name in names)
            region = kdb.Region()
            for name in names:
                region += (self.drawing.types[name] if cuts_only or name not in CONTACTS
                           else self.drawing.tiles[name])
            self.cache[names] = region.merged()
        return self.cache[names]

    def outside(self, region):
        if self.frame is None:
            everything = kdb.Region()
            for drawn in self.drawing.layers.values():
                everything += drawn
            self.frame = kdb.Region(everything.bbox().enlarged(10000 * self.scale, 10000 * self.scale))
        return self.frame - region

    def describe(self, names):
        present = [name for name in names if not self.drawing.types[name].is_empty()] or list(names)
        plain = [name for name in present if name not in CONTACTS]
        if not plain:
            return ", ".join(present)
        if all(name in GATES for name in plain):
            return "gate"
        # a gate counts as poly among poly types and as diffusion among diffusion types
        gate = "poly" if {"poly", "pc"} & set(names) and not {"ndiff", "pdiff"} & set(names) else "diff"
        return ", ".join(dict.fromkeys(gate if name in GATES else MASK[name] for name in plain))

    def nm(self, value):
        return value * self.scale

    def add(self, rule, what, box, measured, required, **extra):
        x, y = self.drawing.at(box)
        self.shortfalls.append(Shortfall(rule["name"], what, x, y, measured / self.scale, required, **extra))

    def pairs(self, rule, what, pairs, required):
        for pair in pairs.each():
            self.add(rule, what, pair.bbox(), pair_distance(pair), required)

    def overlaps(self, rule, what, first, second, required):
        for polygon in (first & second).each():
            self.add(rule, what, polygon.bbox(), 0, required, text=f"overlap, required {required / 1000:.3f} um apart")

    # rules

    def run(self):
        # a via rule in tile form follows the rule the reader converted it into
        masks = {}
        for rule in self.table.rules:
            conversion = rule.get("conversion")
            if conversion and conversion["tile_rule"] != rule["name"]:
                masks[conversion["tile_rule"] + rule["key"][len(rule["name"]):]] = rule["key"]

        status = {}
        ordered = sorted(self.table.rules, key=lambda rule: rule["key"] in masks)
        for rule in ordered:
            key, name = rule["key"], rule["name"]
            if key in self.unchecked or name in self.unchecked:
                self.listed[key] = self.unchecked.get(key, self.unchecked.get(name))
                status[key] = "listed"
            elif key in masks and status.get(masks[key]) == "listed":
                self.listed[key] = self.listed[masks[key]]
                status[key] = "listed"
            elif key in masks and status.get(masks[key]) == "checked":
                self.masked.append(key)
                status[key] = "checked"
            elif key not in masks and self.judge(rule):
                self.checked.append(key)
                status[key] = "checked"
            else:
                self.unaccounted.append(key)

        for rule in self.table.rules:
            if status.get(rule["key"]) == "checked" and rule["kind"] == "surround":
                self.border(rule)
        return self

    def border(self, rule):
        """The via border all round the cut, which the tile form of the rule subtracts (via.4a from via.5a)."""
        conversion = rule.get("conversion")
        if not conversion or " - " not in conversion["tile_rule"]:
            return
        name = conversion["tile_rule"].split(" - ", 1)[1].strip()
        first, second = self.derived(rule["types"]), self.derived(rule["other"])
        border = {"name": name, "key": f"{name}:{rule['key'].split(':', 1)[1]}"}
        self.surround(border, first, second, conversion["border"], "absence_illegal")
        self.checked.append(border["key"])

    def judge(self, rule):
        first = self.derived(rule["types"])
        second = self.derived(rule.get("other", []))
        kind = rule["kind"]
        value = rule["value"]
        if not first or ("other" in rule and not second):
            return False

        if kind == "width" and all(name in CONTACTS for name in first):
            self.cut_size(rule, first, value)
        elif kind == "width":
            region = self.region(first)
            self.pairs(rule, f"width of {self.describe(first)}", region.width_check(self.nm(value), metrics=SQUARE),
                       value)
        elif kind == "spacing":
            return self.spacing(rule, first, second, value)
        elif kind == "surround":
            flags = rule.get("flags", [])
            return self.surround(rule, first, second, value, flags[0] if flags else None)
        elif kind == "overhang":
            stop = self.outside(self.region(first))
            self.extension(rule, f"{self.describe(first)} past {self.describe(second)}",
                           self.region(second), self.region(first), stop, value)
        elif kind == "fet_width":
            poly = self.derived(rule.get("poly", []))
            if not poly:
                return False
            stop = self.outside(self.region(GATES))
            self.extension(rule, f"{self.describe(first)} width", self.region(poly), self.region(first), stop, value)
        elif kind == "edge":
            # the table keeps no list of the types an edge rule forbids, and a butting edge
            # rule forbids a gate, so every gate stops the measurement
            self.extension(rule, f"{self.describe(second)} from butting {self.describe(first)} to a gate",
                           self.region(first), self.region(second), self.region(GATES), value)
        elif kind == "area":
            self.area(rule, first, value)
        else:
            return False
        return True

    def cut_size(self, rule, names, value):
        # a cut is drawn at exactly its width rule, never larger
        for polygon in self.region(names).each():
            box = polygon.bbox()
            width, height = box.width() / self.scale, box.height() / self.scale
            if polygon.is_box() and width == value and height == value:
                continue
            shape = "" if polygon.is_box() else ", not a rectangle"
            measured = max((width, height), key=lambda side: abs(side - value))
            x, y = self.drawing.at(box)
            self.shortfalls.append(Shortfall(
                rule["name"], f"size of {self.describe(names)}", x, y, measured, value,
                text=f"{width / 1000:.3f} x {height / 1000:.3f} um{shape}, required exactly "
                     f"{value / 1000:.3f} x {value / 1000:.3f} um"))

    def spacing(self, rule, first, second, value):
        flags = rule.get("flags", [])
        flag = flags[0] if flags else None
        what = f"spacing of {self.describe(first)}" if set(first) == set(second) else \
            f"spacing of {self.describe(first)} to {self.describe(second)}"
        one, other = self.region(first), self.region(second)
        distance = self.nm(value)

        if flag == "touching_ok" and set(first) == set(second):
            self.pairs(rule, what, one.space_check(distance, metrics=SQUARE), value)
        elif flag == "touching_illegal" and not set(first) & set(second):
            self.pairs(rule, what, one.separation_check(other, distance, metrics=SQUARE,
                                                        zero_distance_mode=TOUCHING), value)
            self.overlaps(rule, what, one, other, value)
        elif flag == "corner_ok" and not set(first) & set(second):
            # shapes that meet only at a corner of an excused type (a gate for poly.4) pass
            corner = self.region(self.derived(rule.get("corner", [])))
            for pair in one.separation_check(other, distance, metrics=SQUARE, zero_distance_mode=TOUCHING).each():
                measured = pair_distance(pair)
                if measured == 0 and not corner.interacting(kdb.Region(pair.bbox().enlarged(1, 1))).is_empty():
                    continue
                self.add(rule, what, pair.bbox(), measured, value)
            self.overlaps(rule, what, one, other, value)
        else:
            return False
        return True

    def surround(self, rule, first, second, value, flag):
        what = f"{self.describe(second)} around {self.describe(first)}"
        inner, outer = self.region(first), self.region(second)
        distance = self.nm(value)

        if flag == "absence_illegal":
            self.pairs(rule, what, outer.enclosing_check(inner, distance, metrics=SQUARE), value)
        elif flag == "directional":
            what += " on two opposite sides"
            stop = self.outside(outer)
            for polygon in inner.each():
                sides = {}
                for edge in polygon.each_edge():
                    found = depth(edge, stop, distance)
                    sides[normal(edge)] = distance if found is None else found
                across = max(min(sides.get((1, 0), 0), sides.get((-1, 0), 0)),
                             min(sides.get((0, 1), 0), sides.get((0, -1), 0)))
                if not polygon.is_box() or across < distance:
                    self.add(rule, what, polygon.bbox(), across, value)
        else:
            return False

        for polygon in (inner - outer).each():
            self.add(rule, what, polygon.bbox(), 0, value, text=f"not enclosed, required {value / 1000:.3f} um")
        return True

    def extension(self, rule, what, start, region, stop, value):
        """Depth beyond every boundary of start shared with region, into region, until stop."""
        distance = self.nm(value)
        for edge in (start.edges() & region.edges()).merged().each():
            found = depth(edge, stop, distance)
            if found is not None and found < distance:
                box = strip(edge, found) if found else kdb.Box(edge.p1, edge.p2)
                self.add(rule, what, box, found, value)

    def area(self, rule, names, value):
        for polygon in self.region(names).each():
            area = polygon.area() / (self.scale * self.scale)
            if area < value:
                x, y = self.drawing.at(polygon.bbox())
                self.shortfalls.append(Shortfall(rule["name"], f"area of {self.describe(names)}", x, y, area, value,
                                                 unit="um2"))

    # result

    def ordered(self):
        unique = {}
        for shortfall in self.shortfalls:
            unique.setdefault((shortfall.line()), shortfall)
        return sorted(unique.values(), key=lambda s: (-s.share, -abs(s.required - s.measured), s.name, s.x, s.y))

    def not_checked(self):
        """Listed rules by reason, each by its name where every key of the name is listed."""
        keys = {}
        for rule in self.table.rules:
            keys.setdefault(rule["name"], []).append(rule["key"])
        found = {}
        for key, reason in self.listed.items():
            name = next(name for name, named in keys.items() if key in named)
            whole = all(self.listed.get(other) == reason for other in keys[name])
            entry = name if whole else key
            if entry not in found.setdefault(reason, []):
                found[reason].append(entry)
        return found

    def device_types(self):
        wanted = {self.table.nfet, self.table.pfet}
        found = []
        for name in GATES:
            if name in wanted:
                continue
            for polygon in self.drawing.types[name].each():
                kind = "pfet" if name.endswith("pfet") else "nfet"
                where = "inside" if name.startswith("sc") else "outside"
                x, y = self.drawing.at(polygon.bbox())
                found.append(Shortfall("device type", "gate", x, y, 0, 0,
                                       text=f"{name} ({where} areaid.standardc), table {self.table.name} "
                                            f"draws {self.table.fets[kind]}"))
        return found


def load_table(path):
    try:
        table = RuleTable.load(path)
    except RuleError as error:
        raise CheckError(str(error)) from None
    except (KeyError, TypeError, AttributeError) as error:
        raise CheckError(f"{path}: not a rule table: missing or malformed {error}") from None
    if not isinstance(table.rules, list) or not all(isinstance(rule, dict) for rule in table.rules):
        raise CheckError(f"{path}: not a rule table: its rules are not a list of rules")
    for number, rule in enumerate(table.rules, 1):
        missing = [field for field in ("key", "name", "kind", "value", "types") if field not in rule]
        if missing:
            raise CheckError(f"{path}: not a rule table: rule {number} has no {', '.join(missing)}")
    for kind in ("nfet", "pfet"):
        if not isinstance(table.fets, dict) or not isinstance(table.fets.get(kind), str):
            raise CheckError(f"{path}: not a rule table: it names no {kind} type")
    return table


def check_rules(gds_path, table_path, ports_path=None, unchecked_path=UNCHECKED):
    table = load_table(table_path)
    unchecked = load_unchecked(unchecked_path, table)
    layout, top = load_layout(gds_path)
    if ports_path is not None:
        port_file = load_port_file(ports_path)
        if port_file.cell != top.name:
            raise CheckError(f"{ports_path}: port file is for cell {port_file.cell}, not {top.name}")
        if port_file.rule_set is not None and port_file.rule_set != table.name:
            raise CheckError(f"{ports_path}: {top.name} was drawn with rule set {port_file.rule_set}, "
                             f"not {table.name} of {table_path}")
    try:
        drawing = Drawing(layout, top, table, str(gds_path))
        return Check(drawing, table, unchecked).run()
    except RuleError as error:
        raise CheckError(f"{table_path}: {error}") from None


def cli(argv):
    parser = argparse.ArgumentParser(prog="chmig check-rules",
                                     description="measure a drawing against its own rule table")
    parser.add_argument("gds", help="slice layout")
    parser.add_argument("--table", required=True, help="rule table the slice must meet")
    parser.add_argument("--ports", help="port file written next to the GDS, to confirm the cell and rule set")
    parser.add_argument("--unchecked", default=str(UNCHECKED), help="rules left out, with their reasons")
    try:
        args = parser.parse_args(argv)
    except SystemExit as exit:
        return exit.code if isinstance(exit.code, int) else 2

    prog = "chmig check-rules"
    try:
        check = check_rules(args.gds, args.table, args.ports, args.unchecked)
    except (CheckError, SliceFileError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 2

    table = check.table.name
    if check.unaccounted:
        for key in check.unaccounted:
            print(f"{prog}: {args.gds}: rule {key} of table {table} is neither checked nor listed in "
                  f"{args.unchecked}", file=sys.stderr)
        return 2

    shortfalls = check.device_types() + check.ordered()
    for shortfall in shortfalls:
        print(shortfall.line())
    for reason, entries in check.not_checked().items():
        print(f"not checked, {reason}: {', '.join(entries)}")

    counts = f"{len(check.checked) + len(check.masked)} rules checked, {len(check.listed)} not checked"
    if shortfalls:
        print(f"{prog}: {args.gds}: {len(shortfalls)} shortfall{'s' if len(shortfalls) != 1 else ''} against "
              f"table {table} ({counts})", file=sys.stderr)
        return 1
    print(f"{args.gds}: meets table {table} ({counts})")
    return 0

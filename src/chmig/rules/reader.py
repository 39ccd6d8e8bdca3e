import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from chmig.rules.table import RuleError, RuleTable
from chmig.rules.techfile import Layers, Message, TechError, TechFile

GRID = 5
VARIANT = "full"
TABLES = {
    "min_sc": {"nfet": "scnfet", "pfet": "scpfet"},
    "min": {"nfet": "nfet", "pfet": "pfet"},
}
OUTPUTS = ("min_sc.json", "min.json", "layermap.json")

CONTACT_LAYERS = {"CONT": "licon", "MCON": "mcon", "VIA1": "via1", "VIA2": "via2", "VIA3": "via3", "VIA4": "via4"}
IMPLANT_LAYERS = {"nsdm": "NSDM", "psdm": "PSDM"}

CIF_STEPS = {
    "and", "and-not", "or", "grow", "grow-grid", "grow-min", "shrink", "bloat-or", "bloat-all", "bloat-min",
    "bloat-max", "squares", "squares-grid", "slots", "bbox", "boundary", "net", "maxrect", "close", "orthogonal",
    "bridge", "bridge-lim", "mask-hints", "labels", "calma",
}
CIF_STYLE_WORDS = {"scalefactor", "options", "gridlimit", "render", "stepsize"}

RULE_KINDS = {"width", "spacing", "surround", "overhang", "area"}
SKIPPED = {
    "widespacing", "cifmaxwidth", "cifspacing", "cifwidth", "angles", "rect_only", "exact_overlap", "extend",
    "edge", "no_overlap", "maxwidth", "stepsize", "offgrid", "cifstyle",
}
SPACING_FLAGS = {"touching_ok", "touching_illegal", "surround_ok"}
SURROUND_FLAGS = {"absence_ok", "absence_illegal", "directional"}
FET_WIDTH = "diff/tap.2"


# cifoutput style gdsii

@dataclass
class CifLayer:
    name: str
    temporary: bool
    inputs: list
    line: object
    steps: list = field(default_factory=list)

    def step(self, keyword):
        return [line for line in self.steps if line.keyword == keyword]


class CifOutput:
    def __init__(self, tech, layers):
        self.tech = tech
        self.layers = layers
        self.blocks = []
        self.scale = None
        self.read()

    def read(self):
        seen = False
        inside = False
        current = None
        for line in self.tech.section("cifoutput"):
            words = line.words
            if line.keyword == "style":
                if inside:
                    break
                inside = len(words) >= 2 and words[1] == "gdsii"
                seen = seen or inside
                continue
            if not inside:
                continue

            if line.keyword in ("layer", "templayer"):
                if len(words) not in (2, 3) or any(isinstance(word, Message) for word in words):
                    raise self.tech.error(line, "a cifoutput layer line holds a name and an optional layer list")
                inputs = words[2].split(",") if len(words) == 3 else []
                current = CifLayer(words[1], line.keyword == "templayer", inputs, line)
                self.blocks.append(current)
            elif line.keyword in CIF_STYLE_WORDS:
                if line.keyword == "scalefactor":
                    self.read_scale(line)
                current = None
            elif line.keyword in CIF_STEPS:
                if current is None:
                    raise self.tech.error(line, f"'{line.keyword}' outside a cifoutput layer")
                current.steps.append(line)
            else:
                raise self.tech.error(line, f"unknown cifoutput keyword '{line.keyword}'")

        if not seen:
            raise self.tech.error(self.tech.starts["cifoutput"], "cifoutput has no style gdsii")
        if self.scale is None:
            raise self.tech.error(self.tech.starts["cifoutput"], "cifoutput style gdsii has no scalefactor")

    def read_scale(self, line):
        words = line.words
        if len(words) < 2 or not words[1].isdigit():
            raise self.tech.error(line, "garbled scalefactor")
        if "nanometers" not in words[2:]:
            raise self.tech.error(line, "cifoutput style gdsii must give its scalefactor in nanometers")
        self.scale = int(words[1])

    def number(self, line, index):
        words = line.words
        if index >= len(words) or not re.fullmatch(r"-?\d+", words[index]):
            raise self.tech.error(line, f"expected an integer in '{' '.join(words)}'")
        return int(words[index])

    def length(self, line, index):
        value = self.number(line, index)
        if value < 0 or value % GRID:
            raise self.tech.error(line, f"value {value} is off the {GRID} nm grid")
        return value

    def blocks_named(self, name):
        return [block for block in self.blocks if block.name == name]

    # layer map

    def layer_map(self):
        found = {}
        for block in self.blocks:
            if block.temporary:
                continue
            calma = block.step("calma")
            if not calma:
                continue
            if len(calma) > 1:
                raise self.tech.error(calma[1], f"layer {block.name} has two calma lines")
            if len(calma[0].words) != 3:
                raise self.tech.error(calma[0], "a calma line holds a layer and a datatype")
            pair = [self.number(calma[0], 1), self.number(calma[0], 2)]
            if block.name in found and found[block.name] != pair:
                raise self.tech.error(calma[0], f"layer {block.name} is given two calma pairs")
            found[block.name] = pair
        if not found:
            raise self.tech.error(self.tech.starts["cifoutput"], "cifoutput style gdsii has no calma layers")
        return found

    # contacts

    def contacts(self):
        layer_map = self.layer_map()
        found = {}
        for cif_name, contact in CONTACT_LAYERS.items():
            grids = [(block, line) for block in self.blocks_named(cif_name) for line in block.step("squares-grid")]
            if len(grids) != 1:
                raise self.tech.error(
                    self.tech.starts["cifoutput"],
                    f"expected one squares-grid for {cif_name}, found {len(grids)}",
                )
            block, line = grids[0]
            border, size, spacing = (self.length(line, index) for index in (1, 2, 3))
            types = set()
            for word in block.inputs:
                types |= self.layers.expand(word, block.line)[0]
            for step in block.step("or"):
                types |= self.layers.expand(step.words[1] if len(step.words) == 2 else "", step)[0]
            found[contact] = {
                "calma": layer_map[cif_name],
                "border": border,
                "grid_size": size,
                "grid_spacing": spacing,
                "magic_types": self.layers.sorted(types),
            }
        return found

    # implant and NPC enclosures

    def sources(self, name):
        names = [name]
        found = []
        while names:
            current = names.pop()
            for block in self.blocks_named(current):
                if block in found:
                    continue
                found.append(block)
                names.extend(word for word in block.inputs if self.blocks_named(word))
        return found

    def implant(self, name, keyword):
        values = set()
        for block in self.sources(name):
            for line in block.step(keyword):
                if keyword == "bridge":
                    values.add(self.length(line, 1))
                    continue

                # bloat-or pairs a layer list with a distance, and '*' stands for every other layer
                for index in range(2, len(line.words) - 1, 2):
                    if line.words[index] == "*":
                        values.add(self.length(line, index + 1))
        if len(values) != 1:
            found = ", ".join(str(value) for value in sorted(values)) or "none"
            raise self.tech.error(
                self.tech.starts["cifoutput"], f"expected one {keyword} value for {name}, found {found}"
            )
        return values.pop()

    def npc_block(self):
        blocks = [block for block in self.blocks_named("NPC") if block.inputs == ["pc"]]
        if len(blocks) != 1:
            raise self.tech.error(self.tech.starts["cifoutput"], "expected one 'layer NPC pc' in style gdsii")
        return blocks[0]

    def first(self, block, keyword):
        steps = block.step(keyword)
        if not steps:
            raise self.tech.error(block.line, f"layer {block.name} has no {keyword} step")
        return self.length(steps[0], 1)

    def grow(self):
        found = {name: self.implant(cif_name, "bloat-or") for name, cif_name in IMPLANT_LAYERS.items()}
        found["npc"] = self.first(self.npc_block(), "grow")
        return found

    def bridge(self):
        found = {name: self.implant(cif_name, "bridge") for name, cif_name in IMPLANT_LAYERS.items()}
        found["npc"] = self.first(self.npc_block(), "bridge")
        return found


# drc section

def rule_name(message):
    found = re.search(r"\(([^()]*)\)\s*$", message)
    return found.group(1).strip() if found else None


def first_name(name):
    return re.split(r"\s+[-+*]\s+", name)[0]


class DrcReader:
    def __init__(self, tech, layers, cif, contacts):
        self.tech = tech
        self.layers = layers
        self.cif = cif
        self.borders = {}
        for contact, entry in contacts.items():
            for canonical in entry["magic_types"]:
                self.borders[canonical] = (contact, entry["border"])
        self.rules = []
        self.declared = None
        self.scale = 1
        self.read()

    def read(self):
        active = None
        style = None
        for line in self.tech.section("drc"):
            keyword = line.keyword
            if isinstance(keyword, Message):
                raise self.tech.error(line, "line starts with a message")

            if keyword == "style":
                if style is not None:
                    raise self.tech.error(line, f"second drc style '{line.words[1:]}' after '{style}'")
                style = self.read_style(line)
            elif keyword == "scalefactor":
                if len(line.words) != 2 or not line.words[1].isdigit():
                    raise self.tech.error(line, "garbled scalefactor")
                self.scale = int(line.words[1])
                if self.scale != self.cif.scale:
                    raise self.tech.error(
                        line,
                        f"drc scalefactor {self.scale} differs from the cifoutput scalefactor {self.cif.scale}, "
                        "so drc values would not be nanometres",
                    )
            elif keyword == "variants":
                if len(line.words) != 2:
                    raise self.tech.error(line, "garbled variants line")
                active = self.variants(line.words[1], line)
            elif keyword in RULE_KINDS:
                rule = getattr(self, f"read_{keyword}")(line)
                self.keep(rule, active)
            elif keyword == "edge4way":
                rule = self.read_edge4way(line)
                if rule is not None:
                    self.keep(rule, active)
            elif keyword not in SKIPPED:
                raise self.tech.error(line, f"unknown drc keyword '{keyword}'")

        if self.scale != self.cif.scale:
            raise self.tech.error(self.tech.starts["drc"], "drc section has no scalefactor matching cifoutput")

    def read_style(self, line):
        words = line.words
        if len(words) == 2:
            return words[1]
        if len(words) == 4 and words[2] == "variants":
            self.declared = self.variants(words[3], line)
            if self.declared is not True and VARIANT not in self.declared:
                raise self.tech.error(line, f"drc style declares no '{VARIANT}' variant")
            return words[1]
        raise self.tech.error(line, "garbled drc style line")

    def variants(self, text, line):
        if text == "*":
            return True
        names = set()
        for item in text.split(","):
            found = re.fullmatch(r"\((\w*)\)", item)
            if not found:
                raise self.tech.error(line, f"garbled variant list '{text}'")
            names.add(found.group(1))
        if self.declared not in (None, True) and not names <= self.declared:
            raise self.tech.error(line, f"variant list '{text}' names a variant the style does not declare")
        return names

    def keep(self, rules, active):
        if active is None or active is True or VARIANT in active:
            self.rules.extend(rules)

    # words

    def value(self, line, word, area=False):
        if isinstance(word, Message) or not re.fullmatch(r"\d+", word):
            raise self.tech.error(line, f"expected a non-negative integer, found '{word}'")
        value = int(word)
        if not area and value % GRID:
            raise self.tech.error(line, f"value {value} is off the {GRID} nm grid")
        return value

    def message(self, line, word):
        if not isinstance(word, Message):
            raise self.tech.error(line, f"expected a quoted message, found '{word}'")
        name = rule_name(word)
        if not name:
            raise self.tech.error(line, f"rule has no name in its message \"{word}\"")
        return name, str(word)

    def shape(self, line, count, message_at):
        words = line.words
        if len(words) != count:
            raise self.tech.error(line, f"garbled {line.keyword} line ({len(words) - 1} fields)")
        for index, word in enumerate(words):
            if isinstance(word, Message) != (index == message_at):
                raise self.tech.error(line, f"garbled {line.keyword} line (message out of place)")
        return words

    def rule(self, line, kind, name, message, value, first, second=None, flags=(), key=None, **extra):
        types, first_planes = self.layers.expand(first, line)
        rule = {
            "key": key or ":".join([name, first] + ([second] if second is not None else [])),
            "name": name,
            "kind": kind,
            "types": self.layers.all_names(types),
        }
        planes = {"types": first_planes}
        other = None
        if second is not None:
            other, second_planes = self.layers.expand(second, line)
            rule["other"] = self.layers.all_names(other)
            planes["other"] = second_planes
        rule.update(
            value=value, flags=list(flags), line=line.number, message=message, conversion=None, planes=planes, **extra
        )
        return self.convert(line, rule, first, second)

    # rule kinds

    def read_width(self, line):
        _, first, value, message = self.shape(line, 4, 3)
        name, message = self.message(line, message)
        return self.rule(line, "width", name, message, self.value(line, value), first)

    def read_spacing(self, line):
        words = line.words
        extra = {}
        if len(words) == 7 and words[4] == "corner_ok":
            _, first, second, value, flag, corner, message = self.shape(line, 7, 6)
            extra["corner"] = self.layers.all_names(self.layers.expand(corner, line)[0])
        else:
            _, first, second, value, flag, message = self.shape(line, 6, 5)
            if flag not in SPACING_FLAGS:
                raise self.tech.error(line, f"unknown spacing adjacency '{flag}'")
        name, message = self.message(line, message)
        return self.rule(line, "spacing", name, message, self.value(line, value), first, second, [flag], **extra)

    def read_surround(self, line):
        _, first, second, value, flag, message = self.shape(line, 6, 5)
        if flag not in SURROUND_FLAGS:
            raise self.tech.error(line, f"unknown surround presence '{flag}'")
        name, message = self.message(line, message)
        return self.rule(line, "surround", name, message, self.value(line, value), first, second, [flag])

    def read_overhang(self, line):
        _, first, second, value, message = self.shape(line, 5, 4)
        name, message = self.message(line, message)
        return self.rule(line, "overhang", name, message, self.value(line, value), first, second)

    def read_area(self, line):
        _, first, value, width, message = self.shape(line, 5, 4)
        name, message = self.message(line, message)
        value = self.value(line, value, area=True)
        return self.rule(line, "area", name, message, value, first, min_width=self.value(line, width))

    def read_edge4way(self, line):
        words = line.words
        messages = [index for index, word in enumerate(words) if isinstance(word, Message)]
        if len(messages) != 1 or messages[0] != 7 or len(words) > 9:
            raise self.tech.error(line, "garbled edge4way line")
        name = rule_name(words[7])
        if name != FET_WIDTH:
            return self.read_edge(line, name)

        # the poly list is the edge, the FET list is what must be wide enough
        _, poly, fets, value = words[:4]
        poly_types = self.layers.all_names(self.layers.expand(poly, line)[0])
        key = ":".join([name, poly, fets])
        value = self.value(line, value)
        return self.rule(line, "fet_width", name, str(words[7]), value, fets, key=key, poly=poly_types)

    def read_edge(self, line, name):
        # only edges between two plain layer lists are kept (poly.6 is one); lists with
        # negation, grouping or a plane stand for butting-junction checks the drawing never meets
        words = line.words
        _, first, second, value = words[:4]
        if name is None or any(mark in str(word) for word in (first, second) for mark in "~()/"):
            return None
        value = self.value(line, value)
        return self.rule(line, "edge", name, str(words[7]), value, first, second)

    # via tiles

    def border(self, line, written):
        borders = set()
        contacts = set()
        for word in written.split(","):
            found, _ = self.layers.expand_one(word, line)
            cuts = {self.borders.get(canonical, (None, 0)) for canonical in found}
            if all(border for _, border in cuts):
                borders |= {border for _, border in cuts}
                contacts |= {contact for contact, _ in cuts}
            else:
                borders.add(0)
        if len(borders) > 1:
            raise self.tech.error(line, f"layer list '{written}' mixes via tiles with other layers or borders")
        return borders.pop(), sorted(contacts)

    def convert(self, line, rule, first, second):
        first_border, first_contacts = self.border(line, first)
        second_border, second_contacts = (0, []) if second is None else self.border(line, second)
        if not first_border and not second_border:
            return [rule]

        kind = rule["kind"]
        tile = rule["value"]
        if kind == "width" and not second_border:
            value = tile - 2 * first_border
            formula = f"{tile} - 2 * {first_border}"
        elif kind == "spacing" and (first_contacts == second_contacts or not first_border or not second_border):
            value = tile + first_border + second_border
            formula = " + ".join(str(part) for part in (tile, first_border, second_border) if part)
        elif kind == "surround" and not second_border:
            value = tile + first_border
            formula = f"{tile} + {first_border}"
        else:
            raise self.tech.error(line, f"no conversion to a mask value for a {kind} rule on a via tile")
        if value <= 0 or value % GRID:
            raise self.tech.error(line, f"via conversion gives {value}, not a positive value on the {GRID} nm grid")

        name = first_name(rule["name"])
        conversion = {
            "contact": ",".join(sorted(set(first_contacts + second_contacts))),
            "border": max(first_border, second_border),
            "tile_value": tile,
            "tile_rule": rule["name"],
            "formula": formula,
        }
        key = ":".join([name, first] + ([second] if second is not None else []))
        mask = dict(rule, key=key, name=name, value=value, conversion=conversion)

        # a plain name on a via tile gives the mask rule alone, to keep the name single-valued
        if name == rule["name"]:
            return [mask]
        return [rule, mask]


# tables

class Reader:
    def __init__(self, path):
        self.tech = TechFile(path)
        self.layers = Layers(self.tech)
        self.cif = CifOutput(self.tech, self.layers)
        self.layer_map = self.cif.layer_map()
        self.contacts = self.cif.contacts()
        self.grow = self.cif.grow()
        self.bridge = self.cif.bridge()
        self.drc = DrcReader(self.tech, self.layers, self.cif, self.contacts)
        self.rules = self.drc.rules
        self.check_keys()

    def check_keys(self):
        seen = {}
        for rule in self.rules:
            if rule["key"] in seen:
                raise self.tech.error(
                    rule["line"], f"rule key '{rule['key']}' is already used on line {seen[rule['key']]}"
                )
            seen[rule["key"]] = rule["line"]

    def table(self, name):
        contacts = {
            contact: {key: value for key, value in entry.items() if key != "magic_types"}
            for contact, entry in self.contacts.items()
        }
        data = {
            "table": name,
            "techfile": str(self.tech.path),
            "variant": VARIANT,
            "fets": dict(TABLES[name]),
            "device": {},
            "rules": self.rules,
            "contacts": contacts,
            "layers": {layer: {"calma": pair} for layer, pair in self.layer_map.items()},
            "grow": dict(self.grow),
            "bridge": dict(self.bridge),
        }
        data["device"] = self.device(RuleTable(data))
        return data

    def device(self, table):
        try:
            widths = {fet: table.rule(FET_WIDTH, table.fets[fet], kind="fet_width") for fet in ("nfet", "pfet")}
            return {
                FET_WIDTH: widths,
                "licon.11": self.single(
                    table, "licon.11", [("ndc", table.nfet), ("pdc", table.pfet)]
                ),
                "poly.1a": self.single(table, "poly.1a", [(table.nfet,), (table.pfet,)]),
            }
        except RuleError as error:
            raise TechError(self.tech.path, None, str(error)) from None

    def single(self, table, name, lookups):
        values = {table.rule(name, *types) for types in lookups}
        if len(values) != 1:
            raise RuleError(f"{table.name}: {name} differs between nfet and pfet ({sorted(values)})")
        return values.pop()


def write(out, reader):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    contents = {f"{name}.json": reader.table(name) for name in TABLES}
    contents["layermap.json"] = {name: {"calma": calma} for name, calma in reader.layer_map.items()}
    staged = [(out / f".{file_name}.tmp", out / file_name, data) for file_name, data in contents.items()]
    try:
        for temporary, _, data in staged:
            temporary.write_text(json.dumps(data, indent=1) + "\n")
        for temporary, final, _ in staged:
            os.replace(temporary, final)
    except OSError:
        for temporary, final, _ in staged:
            temporary.unlink(missing_ok=True)
            final.unlink(missing_ok=True)
        raise
    return [final for _, final, _ in staged]


def techfile_path(kit, tech):
    if tech:
        return Path(tech)
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / kit / "libs.tech" / "magic" / f"{kit}.tech"


def cli(argv):
    parser = argparse.ArgumentParser(prog="chmig rules", description="read the kit's Magic tech file into rule tables")
    parser.add_argument("--kit", default="sky130A", help="kit under $PDK_ROOT (default sky130A)")
    parser.add_argument("--tech", help="Magic tech file, instead of the kit's own")
    parser.add_argument("-o", "--out", required=True, help="output folder")
    args = parser.parse_args(argv)

    # stale tables must not outlive a failed run
    out = Path(args.out)
    for file_name in OUTPUTS:
        (out / file_name).unlink(missing_ok=True)

    path = techfile_path(args.kit, args.tech)
    if not path.is_file():
        where = "" if args.tech else f" for kit '{args.kit}'"
        print(f"chmig rules: no Magic tech file{where} at {path}", file=sys.stderr)
        return 1
    try:
        reader = Reader(path)
        files = write(out, reader)
    except (RuleError, OSError) as error:
        print(f"chmig rules: {error}", file=sys.stderr)
        return 1
    print(f"chmig rules: {len(reader.rules)} rules from {path} into {', '.join(str(f) for f in files)}")
    return 0

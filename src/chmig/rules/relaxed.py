import argparse
import copy
import json
import os
import sys
import tomllib
from pathlib import Path

from chmig.rules.reader import GRID, first_name
from chmig.rules.table import RuleError, RuleTable

SOURCE_TABLE = "min"
TABLE = "relaxed"

DEVICE_RULES = ("diff/tap.2", "poly.1a", "licon.11")
CUT_SIZES = ("licon.1", "licon.1b", "mcon.1", "via.1a", "via2.1a", "via3.1", "via4.1")

# the unit key of a class says whether it may name length or area rules
UNITS = {"margin_nm": False, "margin_nm2": True}
CLASS_KEYS = set(UNITS) | {"rules"}


class MarginError(RuleError):
    pass


def is_integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def fixed(rule):
    if rule["name"] in DEVICE_RULES:
        return "it defines the device"
    if rule["kind"] == "width" and first_name(rule["name"]) in CUT_SIZES:
        return "it is a cut size, and the kit's KLayout deck also checks a maximum cut size"
    return None


# min table

def load_min(path):
    path = Path(path)
    try:
        table = RuleTable.load(path)
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise MarginError(f"{path}: garbled rule table ({type(error).__name__}: {error})") from None
    if table.name != SOURCE_TABLE:
        raise MarginError(f"{path}: table is '{table.name}', the relaxed table is built from '{SOURCE_TABLE}'")
    if not isinstance(table.rules, list) or not table.rules:
        raise MarginError(f"{path}: rule table holds no rules")

    seen = set()
    for index, rule in enumerate(table.rules):
        if not isinstance(rule, dict) or not all(isinstance(rule.get(key), str) for key in ("key", "name", "kind")):
            raise MarginError(f"{path}: rule {index} has no key, name or kind")
        value = rule.get("value")
        if not is_integer(value) or value < 0:
            raise MarginError(f"{path}: rule {rule['key']} has no non-negative integer value")
        if rule["kind"] != "area" and value % GRID:
            raise MarginError(f"{path}: rule {rule['key']} value {value} is off the {GRID} nm grid")
        conversion = rule.get("conversion")
        tile_rule = conversion.get("tile_rule") if isinstance(conversion, dict) else None
        if conversion is not None and not isinstance(tile_rule, str):
            raise MarginError(f"{path}: rule {rule['key']} has a garbled via conversion")
        if rule["key"] in seen:
            raise MarginError(f"{path}: rule key {rule['key']} is used twice")
        seen.add(rule["key"])
    return table


# margins file

def read_margins(path):
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no margins file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MarginError(f"{path}: garbled margins file: {error}") from None
    if not data:
        raise MarginError(f"{path}: margins file states no class")

    classes = {}
    for name, entry in data.items():
        where = f"{path}: class [{name}]"
        if not isinstance(entry, dict):
            raise MarginError(f"{where} is not a table")
        unknown = sorted(set(entry) - CLASS_KEYS)
        if unknown:
            raise MarginError(f"{where} has unknown keys {', '.join(unknown)}")
        units = [unit for unit in UNITS if unit in entry]
        if len(units) != 1:
            raise MarginError(f"{where} must give exactly one of {', '.join(UNITS)}")
        unit = units[0]
        margin = entry[unit]
        if not is_integer(margin):
            raise MarginError(f"{where} {unit} is not an integer")
        if margin < 0:
            raise MarginError(f"{where} {unit} = {margin} is negative")
        if margin % GRID:
            raise MarginError(f"{where} {unit} = {margin} is not a multiple of {GRID}")
        names = entry.get("rules")
        if not isinstance(names, list) or not names or not all(isinstance(item, str) for item in names):
            raise MarginError(f"{where} has no list of rule names")
        classes[name] = (unit, margin, names)
    return classes


def assign(table, classes, path):
    assigned = {}
    for class_name, (unit, margin, names) in classes.items():
        where = f"{path}: class [{class_name}]"
        for written in names:
            found = [rule for rule in table.rules if written in (rule["key"], rule["name"])]
            if not found:
                raise MarginError(f"{where} names '{written}', which is no rule name or key of the {table.name} table")
            for rule in found:
                key = rule["key"]
                if key in assigned:
                    raise MarginError(f"{where} gives {key} a margin, and so does class [{assigned[key][1]}]")
                if (rule["kind"] == "area") != UNITS[unit]:
                    raise MarginError(f"{where} gives {key}, a {rule['kind']} rule, a margin in {unit}")
                reason = fixed(rule)
                if margin and reason:
                    raise MarginError(f"{where} gives {key} a margin of {margin}, but {reason}, so it must be 0")
                assigned[key] = (margin, class_name)

    # a via rule converted to a mask value moves together with the tile rule it came from
    keys = {rule["key"] for rule in table.rules}
    for rule in table.rules:
        conversion = rule.get("conversion")
        if not conversion:
            continue
        tile_key = conversion["tile_rule"] + rule["key"][len(rule["name"]):]
        if tile_key == rule["key"] or tile_key not in keys:
            continue
        mask_margin = assigned.get(rule["key"], (0, None))[0]
        tile_margin = assigned.get(tile_key, (0, None))[0]
        if mask_margin != tile_margin:
            raise MarginError(
                f"{path}: {rule['key']} has a margin of {mask_margin} and its tile form {tile_key} one of "
                f"{tile_margin}, they must be equal"
            )
    return assigned


# relaxed table

def relax(min_path, margins_path):
    table = load_min(min_path)
    assigned = assign(table, read_margins(margins_path), margins_path)

    data = copy.deepcopy(table.data)
    data["table"] = TABLE
    data["min_table"] = str(min_path)
    data["margins"] = str(margins_path)
    unchanged = []
    for rule in data["rules"]:
        margin, class_name = assigned.get(rule["key"], (0, None))
        rule["min_value"] = rule["value"]
        rule["margin"] = margin
        rule["margin_class"] = class_name
        rule["value"] += margin
        if not margin:
            unchanged.append(rule["key"])
    data["unchanged"] = unchanged
    RuleTable(data)
    return data


def write(out, data):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f".{out.name}.tmp")
    try:
        temporary.write_text(json.dumps(data, indent=1) + "\n")
        os.replace(temporary, out)
    except OSError:
        temporary.unlink(missing_ok=True)
        out.unlink(missing_ok=True)
        raise


def cli(argv):
    parser = argparse.ArgumentParser(prog="chmig relax", description="raise the min rule table by stated margins")
    parser.add_argument("--min", required=True, help="min rule table (build/rules/min.json)")
    parser.add_argument("--margins", required=True, help="margins file (rules/margins.toml)")
    parser.add_argument("-o", "--out", required=True, help="relaxed rule table to write")
    args = parser.parse_args(argv)

    # a stale table must not outlive a failed run
    Path(args.out).unlink(missing_ok=True)
    try:
        data = relax(args.min, args.margins)
        write(args.out, data)
    except (RuleError, OSError) as error:
        print(f"chmig relax: {error}", file=sys.stderr)
        return 1
    raised = len(data["rules"]) - len(data["unchanged"])
    print(f"chmig relax: {raised} of {len(data['rules'])} rules raised into {args.out}")
    return 0

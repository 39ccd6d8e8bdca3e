#!/usr/bin/env python3
import argparse
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from chmig.rules.table import RuleError, RuleTable

MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
CARDS = {".subckt", ".ends", ".end", ".include", ".lib", ".param", ".global", ".option", ".options"}
NUMBER = re.compile(r"(\d+(\.\d*)?|\.\d+)$")
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Token:
    line: int
    start: int
    end: int
    text: str


def split(text, number):
    spans = []
    index = 0
    while index < len(text):
        if text[index].isspace():
            index += 1
            continue
        start = index
        quote = None
        while index < len(text) and (quote or not text[index].isspace()):
            if quote and text[index] == quote:
                quote = None
            elif not quote and text[index] in "'\"":
                quote = text[index]
            index += 1
        if quote:
            raise SizeError(f"line {number}: unterminated quote: {text.strip()}")
        spans.append((start, index))
    return spans


def minimums(table):
    device = table.data.get("device")
    if not isinstance(device, dict):
        raise SizeError(f"{table.path}: rule table has no 'device' block")

    def value(name, entry, kind=None):
        where = f"{name} {kind}" if kind else name
        if not isinstance(entry, int) or isinstance(entry, bool) or entry <= 0:
            raise SizeError(f"{table.path}: device value {where} is {entry!r}, expected a positive integer in nm")
        return entry

    width = device.get("diff/tap.2")
    if not isinstance(width, dict):
        raise SizeError(f"{table.path}: device block has no diff/tap.2 widths per fet")
    length = value("poly.1a", device.get("poly.1a"))
    return {kind: (value("diff/tap.2", width.get(kind), kind), length) for kind in ("nfet", "pfet")}


def um(nm):
    return format((Decimal(nm) / 1000).normalize(), "f")


def statements(lines):
    found = []
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\r\n")
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue

        if stripped.startswith("+"):
            if not found:
                raise SizeError(f"line {number}: continuation with nothing to continue: {stripped}")
            offset = text.index("+") + 1
            found[-1].extend(Token(number - 1, start + offset, end + offset, text[start + offset:end + offset])
                             for start, end in split(text[offset:], number))
            continue

        found.append([Token(number - 1, start, end, text[start:end]) for start, end in split(text, number)])
    return found


def size(text, limits, cell):
    lines = text.splitlines(keepends=True)
    edits = []
    changes = []
    top = None
    names = []
    open_subckt = None

    for tokens in statements(lines):
        first = tokens[0]
        number = first.line + 1
        keyword = first.text.lower()
        source = lines[first.line].strip()

        # cards
        if keyword.startswith("."):
            if keyword not in CARDS:
                raise SizeError(f"line {number}: cannot parse: {source}")
            if keyword == ".subckt":
                if len(tokens) < 2:
                    raise SizeError(f"line {number}: .subckt without a name")
                if open_subckt:
                    raise SizeError(f"line {number}: .subckt inside {open_subckt}")
                open_subckt = tokens[1].text
                names.append(open_subckt)
                if top is None:
                    top = open_subckt
                    edits.append((tokens[1], cell))
            elif keyword == ".ends":
                if not open_subckt:
                    raise SizeError(f"line {number}: .ends without .subckt")
                if len(tokens) > 1 and open_subckt == top and tokens[1].text == top:
                    edits.append((tokens[1], cell))
                open_subckt = None
            continue

        if not first.text[0].isalpha():
            raise SizeError(f"line {number}: cannot parse: {source}")
        if keyword[0] not in "xm":
            continue

        # instance line
        positional = []
        parameters = {}
        for token in tokens:
            if "=" in token.text:
                key, _, value = token.text.partition("=")
                if not key or not value:
                    raise SizeError(f"line {number}: cannot parse parameter '{token.text}': {source}")
                if key.lower() in parameters:
                    raise SizeError(f"line {number}: {first.text} gives {key} twice: {source}")
                parameters[key.lower()] = (token, value)
            elif parameters:
                raise SizeError(f"line {number}: '{token.text}' after parameters: {source}")
            else:
                positional.append(token)
        if len(positional) < 2:
            raise SizeError(f"line {number}: cannot parse: {source}")

        model = positional[-1].text
        kind = MODELS.get(model.lower())
        if kind is None:
            if model.lower().startswith("sky130_fd_pr__"):
                raise SizeError(f"line {number}: {first.text}: no device minimum for model {model}")
            continue
        if len(positional) != 6:
            raise SizeError(f"line {number}: {first.text}: {kind} needs 4 terminals, has {len(positional) - 2}: {source}")

        # sizes
        if "nf" in parameters:
            fingers = parameters["nf"][1]
            if not NUMBER.match(fingers) or Decimal(fingers) != 1:
                raise SizeError(f"line {number}: {first.text}: nf={fingers}, only single-finger devices are sized")
        for key, minimum, rule in (("w", limits[kind][0], "diff/tap.2"), ("l", limits[kind][1], "poly.1a")):
            if key not in parameters:
                raise SizeError(f"line {number}: {first.text} has no {key.upper()}: {source}")
            token, value = parameters[key]
            if not NUMBER.match(value):
                raise SizeError(f"line {number}: {first.text}: {token.text} is not a plain number in um")
            if Decimal(value) * 1000 < minimum:
                new = um(minimum)
                edits.append((token, token.text[:token.text.index("=") + 1] + new))
                changes.append(f"{first.text} {key.upper()} {value} -> {new} ({rule})")

    if top is None:
        raise SizeError("no .subckt in the netlist")
    if open_subckt:
        raise SizeError(f"subckt {open_subckt} has no .ends")
    if cell != top and cell in names:
        raise SizeError(f"cell name {cell} is already a subckt in the netlist")

    # right to left, so earlier spans stay valid
    for token, text in sorted(edits, key=lambda edit: (edit[0].line, edit[0].start), reverse=True):
        line = lines[token.line]
        lines[token.line] = line[:token.start] + text + line[token.end:]
    return "".join(lines), changes


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="size.py", description="raise schematic device sizes to a rule table's minimum")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--rules", type=Path, required=True, help="rule table (JSON) with a device block")
    parser.add_argument("--cell", required=True, help="name for the top subckt")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if not CELL_NAME.match(args.cell):
            raise SizeError(f"cell name '{args.cell}' is not a plain SPICE name")
        if not args.netlist.is_file():
            raise SizeError(f"{args.netlist}: no such netlist")
        limits = minimums(RuleTable.load(args.rules))
        try:
            text = args.netlist.read_text()
        except UnicodeDecodeError as error:
            raise SizeError(f"{args.netlist}: not a text netlist: {error}") from None
        try:
            sized, changes = size(text, limits, args.cell)
        except SizeError as error:
            raise SizeError(f"{args.netlist}: {error}") from None
        write(args.output, sized)
    except (SizeError, RuleError, OSError) as error:
        print(f"size.py: {error}", file=sys.stderr)
        return 1

    for change in changes:
        print(f"{args.cell}: {change}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

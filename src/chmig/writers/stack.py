import argparse
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from chmig.geometry.draw import DrawError, Filler, load_template, nm, remove_outputs, write_layout
from chmig.order import de_bruijn
from chmig.rules.table import RuleError, RuleTable

SHARED = ("PC", "VDD", "VSS")
LABEL_KEYS = ("LITXT", "MET1TXT", "MET2TXT", "MET3TXT")
BITS = 4
ARRAY = "abut"


# template tables

def template_stacks(template):
    stacks = template.get("stacks")
    if not stacks:
        raise DrawError(f"template {template['name']} has no [stacks] table")
    for stack, slices in stacks.items():
        if not isinstance(slices, list) or not slices or not all(isinstance(name, str) for name in slices):
            raise DrawError(f"template {template['name']}: stack '{stack}' is not a list of slice names")
    return stacks


def stack_slices(template, stack):
    stacks = template_stacks(template)
    if stack not in stacks:
        raise DrawError(f"template {template['name']} has no stack '{stack}'")
    return stacks[stack]


def check_rule_set(template, table):
    if table.name != template["rule_set"]:
        raise DrawError(f"rule table {table.name} does not belong to template {template['name']}, "
                        f"which draws with {template['rule_set']}")


def bit_name(port, bit, column=None):
    if port in SHARED:
        return port
    if column is None:
        return f"{port}{bit}"
    return f"c{column}_{port}{bit}"


# abutment array columns

@dataclass
class Column:
    slices: list
    mirrored: bool = False
    stack: str = ""


def array_columns(template, slice_names):
    """Single-slice columns over every (slice, x mirror) pair, then each stack twice plain and once mirrored."""
    if not slice_names:
        raise DrawError("the abutment array needs at least one slice")
    if len(set(slice_names)) != len(slice_names):
        raise DrawError(f"the slice list names a slice twice ({' '.join(slice_names)})")
    stacks = template_stacks(template)
    if ARRAY in stacks:
        raise DrawError(f"template {template['name']}: stack '{ARRAY}' has the name of the abutment array")
    for stack, names in stacks.items():
        for name in names:
            if name not in slice_names:
                raise DrawError(f"template {template['name']}: stack '{stack}' names slice '{name}', "
                                f"which is not in the slice list ({' '.join(slice_names)})")

    states = [(name, mirrored) for name in slice_names for mirrored in (False, True)]
    columns = [Column([states[index][0]] * BITS, states[index][1]) for index in de_bruijn(len(states))]
    for stack, names in stacks.items():
        columns += [Column(list(names), False, stack), Column(list(names), False, stack),
                    Column(list(names), True, stack)]
    return columns


# layouts

def read_port_file(path):
    path = Path(path)
    if not path.is_file():
        raise DrawError(f"{path}: no port file")
    return json.loads(path.read_text())


@dataclass
class Placed:
    cell: object
    width: int
    ports: list
    labels: list


def bit_trans(bit, height, x, width, mirrored):
    """Odd bits mirrored in y so that neighbours share a rail; a mirrored column is turned over about its centre line."""
    if bit % 2:
        trans = db.Trans(db.Trans.M0, 0, (bit + 1) * height)
    else:
        trans = db.Trans(0, bit * height)
    if mirrored:
        return db.Trans(db.Trans.M90, x + width, 0) * trans
    return db.Trans(x, 0) * trans


class Library:
    """Slice layouts and fillers of one template, each read or drawn once into the layout that places them."""

    def __init__(self, layout, template, table, gds_dir, layer_map):
        check_rule_set(template, table)
        self.layout = layout
        self.template = template
        self.table = table
        self.gds_dir = Path(gds_dir)
        self.layer_map = layer_map
        self.height = nm(template["pitch_um"])
        self.slices = {}
        self.fillers = {}
        self.layers = {}

    def layer(self, key):
        if key not in self.layers:
            self.layers[key] = self.layout.layer(*self.layer_map[key]["calma"])
        return self.layers[key]

    def slice(self, slice_name):
        if slice_name in self.slices:
            return self.slices[slice_name]
        cell_name = f"{slice_name}__{self.template['name']}"
        gds = self.gds_dir / f"{cell_name}.gds"
        if not gds.is_file():
            raise DrawError(f"{gds}: no layout of slice '{slice_name}'")
        port_file = read_port_file(gds.with_suffix(".json"))
        x0, y0, x1, y1 = port_file["boundary_nm"]
        if (x0, y0) != (0, 0):
            raise DrawError(f"{gds}: boundary does not start at the origin")
        if y1 != self.height:
            raise DrawError(f"{cell_name} is {y1} nm high, the stack pitch is {self.height} nm")
        if port_file.get("rule_set") != self.table.name:
            raise DrawError(f"{cell_name} is drawn with rule set {port_file.get('rule_set')}, "
                            f"the stack with {self.table.name}")

        source = db.Layout()
        source.read(str(gds))
        tops = source.top_cells()
        if len(tops) != 1 or tops[0].name != cell_name:
            raise DrawError(f"{gds}: top cell is not {cell_name}")
        cell = self.layout.create_cell(cell_name)
        cell.copy_tree(tops[0])

        # port labels with the pin shapes under them, placed again in the top cell
        labels = []
        for key in LABEL_KEYS:
            index = source.find_layer(db.LayerInfo(*self.layer_map[key]["calma"]))
            if index is None:
                continue
            pin_key = key.replace("TXT", "PIN")
            pin_index = source.find_layer(db.LayerInfo(*self.layer_map[pin_key]["calma"]))
            for shape in tops[0].shapes(index).each(db.Shapes.STexts):
                text = shape.text
                pins = []
                if pin_index is not None:
                    probe = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
                    pins = [(pin_key, pin.polygon) for pin in tops[0].shapes(pin_index).each_overlapping(probe)]
                labels.append((key, text, pins))

        self.slices[slice_name] = Placed(cell, x1, port_file["ports"], labels)
        return self.slices[slice_name]

    def filler(self, width):
        if width not in self.fillers:
            name = f"filler_{width}__{self.template['name']}"
            drawing = Filler(self.table, self.template, name, width)
            cell = self.layout.create_cell(name)
            cell.copy_tree(drawing.cell)
            self.fillers[width] = cell
        return self.fillers[width]

    def column_width(self, names):
        return max(self.slice(name).width for name in names)

    def place(self, top, names, x, width, mirrored, column=None):
        """One column of bits, each narrower bit filled on its far side; returns the bits' ports."""
        ports = []
        for bit, slice_name in enumerate(names):
            placed = self.slice(slice_name)
            trans = bit_trans(bit, self.height, x, width, mirrored)
            top.insert(db.CellInstArray(placed.cell.cell_index(), trans))
            if placed.width < width:
                filler = self.filler(width - placed.width)
                top.insert(db.CellInstArray(filler.cell_index(), trans * db.Trans(placed.width, 0)))

            for key, text, pins in placed.labels:
                top.shapes(self.layer(key)).insert(db.Text(bit_name(text.string, bit, column), trans * text.trans))
                for pin_key, polygon in pins:
                    top.shapes(self.layer(pin_key)).insert(polygon.transformed(trans))
            ports += [dict(port, name=bit_name(port["name"], bit, column)) for port in placed.ports]
        return ports


def order_ports(ports):
    """Signal ports in placing order, then each shared port once."""
    signals = [port for port in ports if port["name"] not in SHARED]
    shared = {}
    for port in ports:
        if port["name"] in SHARED:
            shared.setdefault(port["name"], port)
    return signals + [shared[name] for name in SHARED if name in shared]


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def tile(template, table, stack, gds_dir, layer_map, output):
    """Stack slices along the bit direction, every odd bit mirrored so that rails are shared."""
    remove_outputs(output)
    slices = stack_slices(template, stack)
    name = f"{stack}__{template['name']}"
    layout, top = new_layout(name)
    library = Library(layout, template, table, gds_dir, layer_map)

    width = library.column_width(slices)
    height = len(slices) * library.height
    ports = order_ports(library.place(top, slices, 0, width, False))
    top.shapes(library.layer("BOUND")).insert(db.Box(0, 0, width, height))

    write_layout(layout, output, {
        "cell": name,
        "template": template["name"],
        "rule_set": table.name,
        "slices": slices,
        "boundary_nm": [0, 0, width, height],
        "ports": ports,
        "joined": ["VDD", "VSS"],
    })
    return name


def array(template, table, slice_names, gds_dir, layer_map, output):
    """Columns side by side so that every pair of slices and each stack meet in every x mirror."""
    remove_outputs(output)
    columns = array_columns(template, slice_names)
    name = f"{ARRAY}__{template['name']}"
    layout, top = new_layout(name)
    library = Library(layout, template, table, gds_dir, layer_map)

    x = 0
    ports = []
    placed = []
    for number, column in enumerate(columns):
        width = library.column_width(column.slices)
        ports += library.place(top, column.slices, x, width, column.mirrored, number)
        placed.append({"x_nm": x, "width_nm": width, "slices": column.slices,
                       "mirrored": column.mirrored, "stack": column.stack})
        x += width
    height = BITS * library.height
    top.shapes(library.layer("BOUND")).insert(db.Box(0, 0, x, height))

    # each column's PC track is a piece of its own, as are the rails of each bit row
    write_layout(layout, output, {
        "cell": name,
        "template": template["name"],
        "rule_set": table.name,
        "slices": list(slice_names),
        "columns": placed,
        "boundary_nm": [0, 0, x, height],
        "ports": order_ports(ports),
        "joined": list(SHARED),
    })
    return name


# netlists

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


def read_definitions(template, slice_names, schematic_dir):
    definitions = {}
    for slice_name in slice_names:
        cell_name = f"{slice_name}__{template['name']}"
        if cell_name in definitions:
            continue
        path = Path(schematic_dir) / f"{cell_name}.spice"
        if not path.is_file():
            raise DrawError(f"{path}: no schematic netlist")
        text = path.read_text()
        pins = None
        for line in text.splitlines():
            found = SUBCKT.match(line)
            if found and found.group(1) == cell_name:
                pins = found.group(2).split()
        if pins is None:
            raise DrawError(f"{path}: no .subckt {cell_name}")
        definitions[cell_name] = (text, pins)
    return definitions


def write_netlist(output, title, name, definitions, instances):
    """instances: (instance name, cell name, bit, column) in placing order."""
    lines = [title]
    for text, _ in definitions.values():
        lines.append(text.rstrip())
    ports = []
    shared = set()
    calls = []
    for instance, cell_name, bit, column in instances:
        nets = [bit_name(pin, bit, column) for pin in definitions[cell_name][1]]
        ports += [net for net in nets if net not in SHARED]
        shared |= {net for net in nets if net in SHARED}
        calls.append(f"{instance} {' '.join(nets)} {cell_name}")
    lines.append(f".subckt {name} {' '.join(ports + [net for net in SHARED if net in shared])}")
    lines += calls
    lines.append(".ends")

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(output.name + ".part")
    try:
        temporary.write_text("\n".join(lines) + "\n")
        os.replace(temporary, output)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def netlist(template, stack, schematic_dir, output):
    """Stack netlist from the slices' schematic netlists, never from a layout."""
    Path(output).unlink(missing_ok=True)
    slices = stack_slices(template, stack)
    name = f"{stack}__{template['name']}"
    definitions = read_definitions(template, slices, schematic_dir)
    instances = [(f"xbit{bit}", f"{slice_name}__{template['name']}", bit, None)
                 for bit, slice_name in enumerate(slices)]
    write_netlist(output, f"* stack {name}, written by chmig stack netlist from the slice netlists",
                  name, definitions, instances)
    return name


def array_netlist(template, slice_names, schematic_dir, output):
    """Abutment array netlist from the slices' schematic netlists, never from a layout."""
    Path(output).unlink(missing_ok=True)
    columns = array_columns(template, slice_names)
    name = f"{ARRAY}__{template['name']}"
    definitions = read_definitions(template, slice_names, schematic_dir)
    instances = [(f"xc{number}b{bit}", f"{slice_name}__{template['name']}", bit, number)
                 for number, column in enumerate(columns) for bit, slice_name in enumerate(column.slices)]
    write_netlist(output, f"* abutment array {name}, written by chmig stack array-netlist from the slice netlists",
                  name, definitions, instances)
    return name


def cli(argv):
    parser = argparse.ArgumentParser(prog="chmig stack")
    commands = parser.add_subparsers(dest="what", required=True)
    layouts = {
        "layout": "tile one stack of the template's [stacks] table",
        "netlist": "write one stack's netlist from the slice netlists",
        "array": "place every pair of slices and each stack side by side",
        "array-netlist": "write the abutment array's netlist from the slice netlists",
    }
    for what, text in layouts.items():
        command = commands.add_parser(what, help=text)
        command.add_argument("--template", required=True)
        if what in ("layout", "netlist"):
            command.add_argument("--stack", required=True)
        else:
            command.add_argument("--slices", nargs="+", required=True)
        if what in ("layout", "array"):
            command.add_argument("--rules", required=True, help="rule table of the template's rule set")
            command.add_argument("--gds-dir", default="build/gds")
            command.add_argument("--layermap", default="build/rules/layermap.json")
        else:
            command.add_argument("--schematic-dir", default="build/schematic")
        command.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    # an old view must not outlive a failed run
    if args.what in ("layout", "array"):
        remove_outputs(args.output)
    else:
        Path(args.output).unlink(missing_ok=True)

    try:
        template = load_template(args.template)
        if args.what in ("layout", "array"):
            table = RuleTable.load(args.rules)
            layer_map = json.loads(Path(args.layermap).read_text())
            if args.what == "layout":
                name = tile(template, table, args.stack, args.gds_dir, layer_map, args.output)
            else:
                name = array(template, table, args.slices, args.gds_dir, layer_map, args.output)
        elif args.what == "netlist":
            name = netlist(template, args.stack, args.schematic_dir, args.output)
        else:
            name = array_netlist(template, args.slices, args.schematic_dir, args.output)
    except (DrawError, RuleError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"chmig stack: {error}", file=sys.stderr)
        return 1
    print(f"chmig stack: wrote {args.output} ({name})")
    return 0

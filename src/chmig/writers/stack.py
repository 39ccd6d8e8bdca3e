import argparse
import json
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from chmig.geometry.draw import DrawError, load_template

SHARED = ("PC", "VDD", "VSS")
LABEL_KEYS = ("LITXT", "MET1TXT", "MET2TXT", "MET3TXT")


def stack_slices(template, stack):
    stacks = template.get("stacks", {})
    if stack not in stacks:
        raise DrawError(f"template {template['name']} has no stack '{stack}'")
    slices = stacks[stack]
    if not slices or not all(isinstance(name, str) for name in slices):
        raise DrawError(f"template {template['name']}: stack '{stack}' is not a list of slice names")
    return slices


def bit_name(port, bit):
    return port if port in SHARED else f"{port}{bit}"


def read_port_file(path):
    path = Path(path)
    if not path.is_file():
        raise DrawError(f"{path}: no port file")
    return json.loads(path.read_text())


def tile(template, stack, gds_dir, layer_map, output):
    """Stack slices along the bit direction, every odd bit mirrored so that rails are shared."""
    slices = stack_slices(template, stack)
    name = f"{stack}__{template['name']}"
    output = Path(output)
    sidecar = output.with_suffix(".json")
    for stale in (output, sidecar):
        if stale.exists():
            stale.unlink()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layers = {key: layout.layer(*layer_map[key]["calma"]) for key in layer_map}

    height = None
    width = 0
    ports = []
    cells = {}
    for bit, slice_name in enumerate(slices):
        cell_name = f"{slice_name}__{template['name']}"
        gds = Path(gds_dir) / f"{cell_name}.gds"
        port_file = read_port_file(gds.with_suffix(".json"))
        if not gds.is_file():
            raise DrawError(f"{gds}: no slice layout")
        x0, y0, x1, y1 = port_file["boundary_nm"]
        if (x0, y0) != (0, 0):
            raise DrawError(f"{gds}: boundary does not start at the origin")
        if height is None:
            height = y1
        elif y1 != height:
            raise DrawError(f"{cell_name} is {y1} nm high, the stack pitch is {height} nm")
        width = max(width, x1)

        if cell_name not in cells:
            source = db.Layout()
            source.read(str(gds))
            tops = source.top_cells()
            if len(tops) != 1 or tops[0].name != cell_name:
                raise DrawError(f"{gds}: top cell is not {cell_name}")
            cell = layout.create_cell(cell_name)
            cell.copy_tree(tops[0])
            cells[cell_name] = (cell, source, tops[0])
        cell, source, source_top = cells[cell_name]

        if bit % 2:
            transform = db.Trans(db.Trans.M0, 0, (bit + 1) * height)
        else:
            transform = db.Trans(0, bit * height)
        top.insert(db.CellInstArray(cell.cell_index(), transform))

        # port labels again in the top cell, signals renamed per bit
        for key in LABEL_KEYS:
            index = source.find_layer(db.LayerInfo(*layer_map[key]["calma"]))
            if index is None:
                continue
            pin_key = key.replace("TXT", "PIN")
            pin_index = source.find_layer(db.LayerInfo(*layer_map[pin_key]["calma"]))
            for shape in source_top.shapes(index).each():
                if not shape.is_text():
                    continue
                text = shape.text
                label = db.Text(bit_name(text.string, bit), transform * text.trans)
                top.shapes(layers[key]).insert(label)
                if pin_index is not None:
                    for pin in source_top.shapes(pin_index).each_overlapping(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)):
                        top.shapes(layers[pin_key]).insert(pin.polygon.transformed(transform))

        for port in port_file["ports"]:
            if port["name"] in SHARED and bit:
                continue
            ports.append(dict(port, name=bit_name(port["name"], bit)))

    shared = [port for port in ports if port["name"] in SHARED]
    ports = [port for port in ports if port["name"] not in SHARED] + shared
    top.shapes(layers["BOUND"]).insert(db.Box(0, 0, width, len(slices) * height))

    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(output.stem + ".part.gds")
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(temporary), options)
    temporary_sidecar = sidecar.with_name(sidecar.name + ".part")
    temporary_sidecar.write_text(json.dumps({
        "cell": name,
        "template": template["name"],
        "slices": slices,
        "boundary_nm": [0, 0, width, len(slices) * height],
        "ports": ports,
        "joined": ["VDD", "VSS"],
    }, indent=2) + "\n")
    os.replace(temporary_sidecar, sidecar)
    os.replace(temporary, output)
    return name


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


def netlist(template, stack, schematic_dir, output):
    """Stack netlist from the slices' schematic netlists, never from a layout."""
    slices = stack_slices(template, stack)
    name = f"{stack}__{template['name']}"
    output = Path(output)
    if output.exists():
        output.unlink()

    definitions = {}
    for slice_name in slices:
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

    lines = [f"* stack {name}, written by chmig stack-netlist from the slice netlists"]
    for text, _ in definitions.values():
        lines.append(text.rstrip())
    ports = []
    instances = []
    for bit, slice_name in enumerate(slices):
        cell_name = f"{slice_name}__{template['name']}"
        pins = definitions[cell_name][1]
        nets = [bit_name(pin, bit) for pin in pins]
        ports += [net for net in nets if net not in SHARED]
        instances.append(f"xbit{bit} {' '.join(nets)} {cell_name}")
    lines.append(f".subckt {name} {' '.join(ports + list(SHARED))}")
    lines += instances
    lines.append(".ends")

    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(output.name + ".part")
    temporary.write_text("\n".join(lines) + "\n")
    os.replace(temporary, output)
    return name


def cli(argv):
    parser = argparse.ArgumentParser(prog="chmig stack")
    parser.add_argument("what", choices=("layout", "netlist"))
    parser.add_argument("--template", required=True)
    parser.add_argument("--stack", required=True)
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--schematic-dir", default="build/schematic")
    parser.add_argument("--layermap", default="build/rules/layermap.json")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        template = load_template(args.template)
        if args.what == "layout":
            layer_map = json.loads(Path(args.layermap).read_text())
            name = tile(template, args.stack, args.gds_dir, layer_map, args.output)
        else:
            name = netlist(template, args.stack, args.schematic_dir, args.output)
    except (DrawError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"chmig stack: {error}", file=sys.stderr)
        return 1
    print(f"chmig stack: wrote {args.output} ({name})")
    return 0

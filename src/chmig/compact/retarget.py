import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from chmig.compact.compactor import (HIGH, KIND_LAYERS, LAYER_KINDS, LOW, CompactError, Compactor, Frame, Shape,
                                     near_pairs, touches)
from chmig.checks.pins import Check as LandingCheck
from chmig.checks.pins import load_template as load_pin_template
from chmig.compact.derive import DeriveError, derive_layers
from chmig.compact.graph import GRID
from chmig.compact.rulebook import RuleBook
from chmig.geometry.draw import DrawError, Row, Rules, load_template, nm, remove_outputs, write_layout
from chmig.geometry.model import ModelError, load_layer_map, load_slice
from chmig.rules.table import RuleError, RuleTable
from chmig.slicefile import PortFile, SliceFileError, load_layout, load_port_file, read_json, um
from chmig.writers.lef import write_lef

METAL_KINDS = {"li1": "li", "met1": "m1", "met2": "m2", "met3": "m3"}
PIN_KEYS = {"li": ("LIPIN", "LITXT"), "m1": ("MET1PIN", "MET1TXT"), "m2": ("MET2PIN", "MET2TXT"),
            "m3": ("MET3PIN", "MET3TXT")}


# written again after compaction, never moved
DERIVED = ("NSDM", "PSDM", "NPC", "STDCELL")

# what derive_layers takes each type as
DERIVED_FROM = {"ndiff": "ndiff", "nfet": "ndiff", "pdiff": "pdiff", "pfet": "pdiff", "nsd": "ntap", "psd": "ptap",
                "pc": "poly_contacts"}

# n type, p type and name of the layers that take their type from the implant
IMPLANT_TYPES = {"DIFF": ("ndiff", "pdiff", "diffusion"), "TAP": ("nsd", "psd", "tap")}


class RetargetError(Exception):
    pass


def frame_of(template, table=None):
    """The target's frame; with a rule table, also its row as the slice generators draw it."""
    rails = template["rails"]
    track = template["power_clock"]
    routing = template["routing"]
    frame = Frame(
        pitch=nm(template["pitch_um"]),
        width_grid=nm(template["slice"]["width_grid_um"]),
        pc_layer=track["layer"],
        pc_x=nm(track["offset_um"]),
        pc_width=nm(track["width_um"]),
        rail_width=nm(rails["width_um"]),
        met2_pitch=nm(routing["met2_pitch_um"]),
        met2_offset=nm(routing["met2_offset_um"]),
    )

    # a mirrored slice keeps its pins on the met2 grid only if the grid is symmetric in it
    if frame.width_grid % frame.met2_pitch or 2 * frame.met2_offset != frame.met2_pitch:
        raise RetargetError(f"template {template['name']}: the slice width grid ({frame.width_grid} nm) must be a "
                            f"multiple of the met2 pitch ({frame.met2_pitch} nm) with the tracks at half a pitch "
                            f"from the edge ({frame.met2_offset} nm), so that a mirrored slice keeps its pins on "
                            "the grid")
    if table is None:
        return frame

    # rails, li rails and n-well at the heights the generators give every slice of the template
    row = Row(Rules(table), template)
    frame.row = {
        ("m1", "VSS", HIGH): row.vss_rail[1],
        ("m1", "VDD", LOW): row.vdd_rail[0],
        ("li", "VSS", HIGH): row.li_low,
        ("li", "VDD", LOW): row.li_high,
        ("nwell", None, LOW): row.well_bottom,
    }
    return frame


def region(rectangles):
    found = kdb.Region()
    for rectangle in rectangles:
        found.insert(kdb.Box(*rectangle.box))
    return found.merged()


def classify(model):
    """The slice model's rectangles as shapes of Magic types, with gates, islands and roles."""
    nsdm = region(model.on("NSDM"))
    psdm = region(model.on("PSDM"))
    diff = region(model.on("DIFF"))
    tap = region(model.on("TAP"))
    poly = region(model.on("POLY"))
    left, bottom, right, top = model.boundary

    def typed(layer, box):
        """The n or p type of a diffusion or tap rectangle, from the implant that covers it."""
        n_kind, p_kind, what = IMPLANT_TYPES[layer]
        for implant, kind in ((nsdm, n_kind), (psdm, p_kind)):
            if (kdb.Region(kdb.Box(*box)) - implant).is_empty():
                return kind
        raise RetargetError(f"{what} at {place(box)} lies under neither nsdm nor psdm")

    def place(box):
        return f"({box[0] / 1000:.3f}, {box[1] / 1000:.3f}) um"

    shapes = []

    def add(kind, net, box, **extra):
        shapes.append(Shape(len(shapes), kind, net, list(box), **extra))
        return shapes[-1]

    for rectangle in model.rectangles:
        layer, box = rectangle.layer, rectangle.box
        if layer == "BOUND" or layer in DERIVED:
            continue
        if layer in IMPLANT_TYPES:
            kind = typed(layer, box)
        elif layer == "CONT":
            cut = kdb.Region(kdb.Box(*box))
            if not (cut & poly).is_empty():
                kind = "pc"
            elif not (cut & diff).is_empty():
                kind = "ndc" if typed("DIFF", box) == "ndiff" else "pdc"
            elif not (cut & tap).is_empty():
                kind = "psc" if typed("TAP", box) == "psd" else "nsc"
            else:
                raise RetargetError(f"licon at {place(box)} lands on neither diffusion, tap nor poly")
        elif layer in LAYER_KINDS:
            kind = LAYER_KINDS[layer]
        else:
            raise RetargetError(f"no compaction rule for layer {layer} at {place(box)}")
        add(kind, rectangle.net, box)

    for device in model.devices:
        add(device.kind, device.gate, device.box, device=device.name, role=device.current)

    # diffusion islands: the pieces of one diffusion, joined through its gates
    active = [shape for shape in shapes if KIND_LAYERS[shape.kind] in ("DIFF", "TAP")]
    parent = {shape.number: shape.number for shape in active}

    def root(number):
        while parent[number] != number:
            parent[number] = parent[parent[number]]
            number = parent[number]
        return number

    for first, second in near_pairs(active, 0):
        if touches(first, second):
            parent[root(first.number)] = root(second.number)
    for shape in active:
        shape.island = root(shape.number)

    # rails, the power-clock track and pins
    for shape in shapes:
        if shape.kind == "m1" and shape.net in ("VSS", "VDD") and shape.box[0] == left and shape.box[2] == right:
            shape.role = "rail"
        if shape.kind in ("m2", "m3") and shape.net == "PC" and shape.box[1] == bottom and shape.box[3] == top:
            shape.role = "power clock"
    signals = {port.name for port in model.ports if port.use == "SIGNAL"}
    for label in model.labels:
        if label.name not in signals:
            continue
        kind = METAL_KINDS[label.metal]
        holders = [shape for shape in shapes if shape.kind == kind and shape.net == label.name
                   and shape.box[0] <= label.x <= shape.box[2] and shape.box[1] <= label.y <= shape.box[3]]
        if not holders:
            raise RetargetError(f"label {label.name} at ({label.x / 1000:.3f}, {label.y / 1000:.3f}) um is on no "
                                f"{label.metal} rectangle")
        pin = max(holders, key=lambda shape: ((shape.box[2] - shape.box[0]) * (shape.box[3] - shape.box[1]),
                                              -shape.number))
        pin.role = "pin"
    return shapes


def read_pin_boxes(layout, top, layer_map):
    """Boxes of the pin purposes in the top cell of a slice, by layer key."""
    found = {}
    for pin_key, _ in PIN_KEYS.values():
        index = layout.find_layer(*layer_map[pin_key])
        if index is None:
            continue
        region = kdb.Region(top.shapes(index))
        found[pin_key] = [(box.left, box.bottom, box.right, box.top)
                          for box in (polygon.bbox() for polygon in region.each()) if box.area()]
    return found


@dataclass
class PinPlace:
    """A port label, the shape that carries it and its pin box, as drawn in the source."""

    label: object
    holder: Shape
    holder_box: tuple
    pin_box: tuple


def pin_places(model, shapes, pin_boxes):
    """For every port label, the shape it sits on and its pin box.

    The pin box is the smallest pin-purpose box around the label, and its holder the smallest
    rectangle that contains that box; without a pin box the holder is the label's pin, rail or
    track, or else its largest rectangle, and the pin box is the whole holder.
    """
    places = []
    for label in model.labels:
        kind = METAL_KINDS[label.metal]
        pin_key = PIN_KEYS[kind][0]
        holders = [shape for shape in shapes if shape.kind == kind and shape.net == label.name
                   and shape.role != "access"]
        if not holders:
            raise RetargetError(f"port {label.name} has no {label.metal} left to carry its label")

        def area(box):
            return (box[2] - box[0]) * (box[3] - box[1])

        around = [box for box in pin_boxes.get(pin_key, ())
                  if box[0] <= label.x <= box[2] and box[1] <= label.y <= box[3]]
        pin_box = min(around, key=lambda box: (area(box), box)) if around else None
        inside = [shape for shape in holders if pin_box and shape.box[0] <= pin_box[0] and shape.box[1] <= pin_box[1]
                  and shape.box[2] >= pin_box[2] and shape.box[3] >= pin_box[3]]
        if inside:
            holder = min(inside, key=lambda shape: (area(shape.box), shape.number))
        else:
            # a signal's pin, else a rail or the power-clock track, else the largest rectangle
            holder = max(holders, key=lambda shape: (shape.role == "pin", shape.role in ("rail", "power clock"),
                                                     area(shape.box), -shape.number))
            pin_box = tuple(holder.box)
        places.append(PinPlace(label, holder, tuple(holder.box), pin_box))
    return places


def moved_pin(place):
    """The pin box and label point of a place on its holder as compacted: edges that lay on the
    holder's edges stay on them, the others keep their distance from the holder's lower edges."""
    old, new, pin = place.holder_box, place.holder.box, place.pin_box
    box = []
    for low, high in ((0, 2), (1, 3)):
        start = new[low] + pin[low] - old[low]
        end = new[high] if pin[high] == old[high] else start + pin[high] - pin[low]
        box += [max(new[low], min(start, new[high])), max(new[low], min(end, new[high]))]
    left, right, bottom, top = box
    label = place.label
    x = min(max(label.x + left - pin[0], left), right)
    y = min(max(label.y + bottom - pin[1], bottom), top)
    return (left, bottom, right, top), (x // GRID * GRID, y // GRID * GRID)


def cell_name(source_cell, template):
    base = source_cell.rsplit("__", 1)[0]
    return f"{base}__{template['name']}"


def build_layout(result, places, derived, layer_map, name):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def layer(key):
        return layout.layer(*layer_map[key])

    by_layer = {}
    for shape in result.shapes:
        if shape.role == "access":
            continue
        by_layer.setdefault(KIND_LAYERS[shape.kind], kdb.Region()).insert(kdb.Box(*shape.box))
    for key, shapes in derived.items():
        for box in shapes:
            by_layer.setdefault(key, kdb.Region()).insert(kdb.Box(*box))
    for key in sorted(by_layer):
        top.shapes(layer(key)).insert(by_layer[key].merged())
    top.shapes(layer("BOUND")).insert(kdb.Box(0, 0, result.width, result.height))

    for place in places:
        pin_key, text_key = PIN_KEYS[place.holder.kind]
        box, (x, y) = moved_pin(place)
        top.shapes(layer(pin_key)).insert(kdb.Box(*box))
        top.shapes(layer(text_key)).insert(kdb.Text(place.label.name, kdb.Trans(kdb.Point(x, y))))
    return layout


# what each drawn derived layer must keep its distance from: implants from diffusion of the other
# type, NPC from gates and diffusion contacts (npc.4 and licon.13 of the kit's deck)
KEPT_CLEAR = {"NSDM": ("pdiff", "pfet", "psd"), "PSDM": ("ndiff", "nfet", "nsd"),
              "NPC": ("nfet", "pfet", "ndc", "pdc", "nsc", "psc")}


def clearance(layer_boxes, boxes):
    """Least distance between two sets of boxes, 0 where they touch or overlap; None if either is empty."""
    least = None
    for first in layer_boxes:
        for second in boxes:
            dx = max(first[0] - second[2], second[0] - first[2], 0)
            dy = max(first[1] - second[3], second[1] - first[3], 0)
            distance = (dx * dx + dy * dy) ** 0.5
            least = distance if least is None else min(least, distance)
    return least


def derive(result, target_table, model, before):
    """Implants, NPC and the marker for the compacted slice.

    The source's implants and NPC are offered to the derivation as drawn only where no shape
    that they must keep clear of has come nearer to them than the nearest one was in the
    source. The tables hold no rule between NPC and gates or diffusion contacts, so the
    source drawing, which the kit's DRC passed, stands in for those rules.
    """
    shapes = {key: [] for key in set(DERIVED_FROM.values())}
    for shape in result.shapes:
        if shape.kind in DERIVED_FROM:
            shapes[DERIVED_FROM[shape.kind]].append(tuple(shape.box))
    drawn = {}
    for layer, kinds in KEPT_CLEAR.items():
        boxes = [tuple(rectangle.box) for rectangle in model.on(layer)]
        others = [shape for shape in result.shapes if shape.kind in kinds and shape.number in before]
        then = clearance(boxes, [before[shape.number] for shape in others])
        now = clearance(boxes, [shape.box for shape in others])
        drawn[layer] = boxes if then is None or now >= then else []
    if not drawn["NSDM"] or not drawn["PSDM"]:
        drawn["NSDM"] = drawn["PSDM"] = []
    return derive_layers(shapes, (0, 0, result.width, result.height), target_table, drawn)


def report_text(name, source, model, result, moved):
    lines = [f"# {name}", "", f"Retargeted from {source} by `chmig retarget`.", ""]
    source_width = model.boundary[2] - model.boundary[0]
    source_height = model.boundary[3] - model.boundary[1]
    lines += [
        "| | width (um) | height (um) | area (um2) |",
        "|---|---|---|---|",
        f"| source | {source_width / 1000:.3f} | {source_height / 1000:.3f} | "
        f"{source_width * source_height / 1e6:.3f} |",
        f"| retargeted | {result.width / 1000:.3f} | {result.height / 1000:.3f} | "
        f"{result.width * result.height / 1e6:.3f} |",
        "",
        "## Device changes",
        "",
    ]
    if result.changes:
        lines += ["| device | rule | before (um) | after (um) |", "|---|---|---|---|"]
        for change in result.changes:
            lines.append(f"| {change.device} | {change.rule} | {change.before / 1000:.3f} | {change.after / 1000:.3f} |")
    else:
        lines.append("No device changed its W, L or contact-to-gate spacing.")
    lines += ["", "## Displacement", ""]
    if any(total for _, total, _ in moved.values()):
        lines += ["Each edge of a drawn rectangle is compared with its place in the source. Gates are counted "
                  "apart from the diffusion beside them, and implants, NPC and the marker are not counted.", "",
                  "| layer | rectangles moved | largest edge move (um) | total of edge moves (um) |",
                  "|---|---|---|---|"]
        for layer in sorted(moved):
            largest, total, count = moved[layer]
            lines.append(f"| {layer} | {count} | {largest / 1000:.3f} | {total / 1000:.3f} |")
    else:
        lines.append("No drawn rectangle moved.")
    lines += ["", "## Contacts", "", "Contacts are kept single; the redundancy pass is not built yet.", ""]
    lines += [f"Compaction took {result.passes} pass{'es' if result.passes > 1 else ''} of x then y."]
    return "\n".join(lines) + "\n"


def check_landings(layout, model, description, template, table):
    """The pin-landing check of chmig pins on the drawing before it is written; a slice with no signal
    port, such as a strap, has no pin to land."""
    if not any(port.use == "SIGNAL" for port in model.ports):
        return
    port_file = PortFile(description["cell"], tuple(description["boundary_nm"]), list(model.ports),
                         tuple(model.joined), description["template"], description["rule_set"])
    verdicts = LandingCheck(layout, layout.top_cell(), port_file, template, table, source=description["cell"]).run()
    missing = [verdict for verdict in verdicts if verdict.landing is None]
    if missing:
        reasons = "; ".join(f"{verdict.port}: {verdict.reason}" for verdict in missing)
        raise RetargetError(f"{description['cell']}: no via1 landing on the met2 grid for "
                            f"{', '.join(verdict.port for verdict in missing)} ({reasons})")


def displacement(before, shapes):
    """Largest edge move, total of edge moves and rectangles moved, in nm, for each drawn layer, with
    the gates (poly over diffusion) apart from the diffusion rectangles beside them."""
    moved = {}
    for shape in shapes:
        if shape.number not in before:
            continue
        layer = "gates" if shape.device else KIND_LAYERS[shape.kind]
        steps = [abs(new - old) for new, old in zip(shape.box, before[shape.number])]
        largest, total, count = moved.get(layer, (0, 0, 0))
        moved[layer] = (max(largest, *steps), total + sum(steps), count + (sum(steps) > 0))
    return moved


def outputs(name, output_dir, lef_dir, report_dir):
    gds = Path(output_dir) / f"{name}.gds"
    return gds, Path(lef_dir or output_dir) / f"{name}.lef", Path(report_dir or output_dir) / f"{name}.md"


def remove_all(paths):
    for gds, lef, report in paths:
        remove_outputs(gds)
        for stale in (lef, report):
            if stale.is_file():
                stale.unlink()


def check_folders(folders):
    """Refuse an output folder that is a file or lies under one, before anything is removed or written."""
    for option, folder in folders:
        if folder is None:
            continue
        path = Path(folder)
        for part in (path, *path.parents):
            if part.exists():
                if not part.is_dir():
                    raise RetargetError(f"{option} {folder}: {part} is a file, not a folder")
                break


def check_source(source, template_path, template, layer_map_path):
    """Refuse a slice that was not drawn on the source template, before its model is read.

    A cell from another library is usually both the wrong height and drawn on layers that the
    slice model does not read, so both are named in one message, the height first.
    """
    layout, top = load_layout(source)
    port_path = source.with_suffix(".json")
    port_file = load_port_file(port_path)
    for key, expected in (("template", template["name"]), ("rule_set", template["rule_set"])):
        named = getattr(port_file, key)
        if named is not None and named != expected:
            raise RetargetError(f"{port_path}: {port_file.cell} was drawn with {key} {named}, not {expected} "
                                f"as --from {template_path} gives")

    faults = []
    height = port_file.boundary_nm[3] - port_file.boundary_nm[1]
    pitch = nm(template["pitch_um"])
    if height != pitch:
        faults.append(f"{port_file.cell} is {um(height)} um high against the {template['name']} template pitch "
                      f"of {um(pitch)} um")

    supported = set(load_layer_map(layer_map_path).values())
    names = {}
    for key, entry in read_json(layer_map_path, "layer map").items():
        calma = entry.get("calma") if isinstance(entry, dict) else None
        if isinstance(calma, list) and len(calma) == 2:
            names[tuple(calma)] = key
    unsupported = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        calma = (info.layer, info.datatype)
        if calma not in supported and not top.begin_shapes_rec(index).at_end():
            unsupported.append(calma)
    if unsupported:
        listed = ", ".join(f"{layer}/{datatype} ({names[layer, datatype]})" if (layer, datatype) in names
                           else f"{layer}/{datatype}" for layer, datatype in sorted(unsupported))
        which = "layers" if len(unsupported) > 1 else "a layer"
        faults.append(f"it has shapes on {listed}, {which} not supported by the retargeter")
    if faults:
        raise RetargetError(f"{source}: {', and '.join(faults)}")
    return layout, top


def check_track_room(model, template, table):
    """Refuse a power-clock track outside the slice, which the compactor could only report as a cycle
    of pin-track constraints."""
    track = template["power_clock"]
    margin = RuleBook(table).margin(METAL_KINDS[track["layer"]])
    offset, half = nm(track["offset_um"]), nm(track["width_um"]) // 2
    width = model.boundary[2] - model.boundary[0]
    low, high = margin.value + half, width - margin.value - half
    if not low <= offset <= high:
        raise RetargetError(f"template {template['name']}: power_clock.offset_um = {track['offset_um']} um puts the "
                            f"{track['layer']} track outside {model.cell}, which is {um(width)} um wide; with "
                            f"{margin.name} ({um(margin.value)} um) to each edge the offset must lie between "
                            f"{um(low)} and {um(high)} um")


def retarget(sources, source_template_path, target_template_path, rules_dir, layer_map_path, output_dir,
             max_passes=8, lef_dir=None, report_dir=None):
    """Retarget slices, each on its own, to the target's row; returns (name, result) for each and the
    processor time."""
    sources = [Path(source) for source in sources]
    source_template = load_template(source_template_path)
    target = load_template(target_template_path)
    names = [cell_name(source.stem, target) for source in sources]
    if len(set(names)) != len(names):
        raise RetargetError(f"slices given twice: {', '.join(str(source) for source in sources)}")
    paths = [outputs(name, output_dir, lef_dir, report_dir) for name in names]
    check_folders((("-o", output_dir), ("--lef-dir", lef_dir), ("--report-dir", report_dir)))

    # earlier outputs go first, so a failed run leaves nothing to be judged
    remove_all(paths)

    if source_template["bit_direction"] != target["bit_direction"]:
        raise RetargetError("a change of bit direction needs the pitch fitter, which is not built")
    table = RuleTable.load(Path(rules_dir) / f"{target['rule_set']}.json")
    layer_map = load_layer_map(layer_map_path)
    started = time.process_time()
    models = []
    pin_boxes = []
    for source in sources:
        layout, top = check_source(source, source_template_path, source_template, layer_map_path)
        model = load_slice(source, source.with_suffix(".json"), layer_map_path)
        if model.cell != source.stem:
            raise RetargetError(f"{source}: holds cell {model.cell}, not {source.stem}")
        check_track_room(model, target, table)
        models.append(model)
        pin_boxes.append(read_pin_boxes(layout, top, layer_map))
    frame = frame_of(target, table)
    landing_template = load_pin_template(target_template_path)
    built = []
    for model, boxes, name in zip(models, pin_boxes, names):
        shapes = classify(model)
        places = pin_places(model, shapes, boxes)
        before = {shape.number: tuple(shape.box) for shape in shapes}
        result = Compactor(shapes, table, frame, model.boundary, max_passes=max_passes).run()
        layout = build_layout(result, places, derive(result, table, model, before), layer_map, name)
        description = {
            "cell": name,
            "template": target["name"],
            "rule_set": target["rule_set"],
            "boundary_nm": [0, 0, result.width, result.height],
            "ports": [{"name": port.name, "direction": port.direction, "use": port.use} for port in model.ports],
        }
        if model.joined:
            description["joined"] = list(model.joined)
        check_landings(layout, model, description, landing_template, table)
        built.append((model, result, layout, description, displacement(before, result.shapes)))
    elapsed = time.process_time() - started

    try:
        for (model, result, layout, description, moved), name, (gds, lef, report) in zip(built, names, paths):
            write_layout(layout, gds, description)
            lef.parent.mkdir(parents=True, exist_ok=True)
            report.parent.mkdir(parents=True, exist_ok=True)
            temporary = lef.with_name(lef.name + ".part")
            write_lef(gds, gds.with_suffix(".json"), layer_map_path, temporary)
            temporary.replace(lef)
            temporary = report.with_name(report.name + ".part")
            source = f"{model.cell} ({source_template['name']} template, {source_template['rule_set']} rules)"
            temporary.write_text(report_text(name, source, model, result, moved))
            temporary.replace(report)
    except BaseException:
        remove_all(paths)
        raise
    results = [result for _, result, _, _, _ in built]
    return list(zip(names, results)), elapsed


def cli(argv):
    parser = argparse.ArgumentParser(prog="chmig retarget",
                                     description="move slices to another template's rules, pitch and row")
    parser.add_argument("gds", nargs="+", help="source slice layouts, each with its port file beside it")
    parser.add_argument("--from", dest="source", required=True, help="template the slices were drawn on")
    parser.add_argument("--to", dest="target", required=True, help="template to retarget to")
    parser.add_argument("--rules", required=True, help="folder of the rule tables and layer map")
    parser.add_argument("--passes", type=int, default=8, help="most x-then-y passes (default 8)")
    parser.add_argument("-o", "--output", required=True, help="folder for the GDS and port files")
    parser.add_argument("--lef-dir", help="folder for the LEF (default: the output folder)")
    parser.add_argument("--report-dir", help="folder for the reports (default: the output folder)")
    try:
        args = parser.parse_args(argv)
    except SystemExit as exit:
        return exit.code if isinstance(exit.code, int) else 2
    if args.passes < 1:
        print("chmig retarget: --passes must be at least 1", file=sys.stderr)
        return 2
    try:
        written, elapsed = retarget(args.gds, args.source, args.target, args.rules,
                                    Path(args.rules) / "layermap.json", args.output, args.passes,
                                    args.lef_dir, args.report_dir)
    except (RetargetError, CompactError, DeriveError, DrawError, RuleError, ModelError, SliceFileError,
            OSError) as error:
        print(f"chmig retarget: {error}", file=sys.stderr)
        return 1
    for name, result in written:
        print(f"chmig retarget: wrote {name} ({result.width / 1000:.3f} x {result.height / 1000:.3f} um, "
              f"{len(result.changes)} device changes, {result.passes} passes)")
    count = f"{len(written)} slice" + ("s" if len(written) > 1 else "")
    print(f"chmig retarget: {count} in {elapsed:.2f} s of processor time")
    return 0

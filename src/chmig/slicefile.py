import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

GRID_NM = 5

DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
FIXED_USES = {"PC": "CLOCK", "VDD": "POWER", "VSS": "GROUND"}


class SliceFileError(Exception):
    pass


@dataclass
class Port:
    name: str
    direction: str
    use: str


@dataclass
class PortFile:
    cell: str
    boundary_nm: tuple
    ports: list
    joined: tuple = ()
    template: str = None
    rule_set: str = None


@dataclass
class Piece:
    metal: str
    region: db.Region
    point: db.Point


def um(nanometres):
    sign = "-" if nanometres < 0 else ""
    whole, fraction = divmod(abs(nanometres), 1000)
    return f"{sign}{whole}.{fraction:03d}"


# port file

def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise SliceFileError(f"{path}: no {what}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SliceFileError(f"{path}: {what} is not valid JSON: {error}") from None


def load_port_file(path):
    path = Path(path)
    data = read_json(path, "port file")
    if not isinstance(data, dict):
        raise SliceFileError(f"{path}: port file is not a JSON object")

    cell = data.get("cell")
    if not isinstance(cell, str) or not cell:
        raise SliceFileError(f"{path}: port file has no cell name")

    boundary = data.get("boundary_nm")
    if not (isinstance(boundary, list) and len(boundary) == 4
            and all(isinstance(value, int) and not isinstance(value, bool) for value in boundary)):
        raise SliceFileError(f"{path}: boundary_nm must be four integers [x0, y0, x1, y1]")
    for value in boundary:
        if value % GRID_NM:
            raise SliceFileError(f"{path}: boundary_nm {boundary} is off the {GRID_NM} nm grid")
    if boundary[0] >= boundary[2] or boundary[1] >= boundary[3]:
        raise SliceFileError(f"{path}: boundary_nm {boundary} is empty")

    for key in ("template", "rule_set"):
        if key in data and not isinstance(data[key], str):
            raise SliceFileError(f"{path}: {key} must be a name")

    entries = data.get("ports")
    if not isinstance(entries, list) or not entries:
        raise SliceFileError(f"{path}: port file lists no ports")
    ports = []
    seen = set()
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or not all(isinstance(entry.get(key), str)
                                                  for key in ("name", "direction", "use")):
            raise SliceFileError(f"{path}: port {number} needs string name, direction and use")
        port = Port(entry["name"], entry["direction"].upper(), entry["use"].upper())
        if not port.name or any(character.isspace() for character in port.name):
            raise SliceFileError(f"{path}: port {number} has an unusable name '{port.name}'")
        if port.name in seen:
            raise SliceFileError(f"{path}: port {port.name} is listed twice")
        if port.direction not in DIRECTIONS:
            raise SliceFileError(f"{path}: port {port.name} has unknown direction {entry['direction']}")
        if port.use not in USES:
            raise SliceFileError(f"{path}: port {port.name} has unknown use {entry['use']}")
        if port.name in FIXED_USES and port.use != FIXED_USES[port.name]:
            raise SliceFileError(f"{path}: port {port.name} must have use {FIXED_USES[port.name]}, not {port.use}")
        seen.add(port.name)
        ports.append(port)

    joined = data.get("joined", [])
    if not isinstance(joined, list) or not all(isinstance(name, str) and name in seen for name in joined):
        raise SliceFileError(f"{path}: joined must list ports of the file")
    return PortFile(cell, tuple(boundary), ports, tuple(joined), data.get("template"), data.get("rule_set"))


# layout

def load_layout(path):
    path = Path(path)
    if not path.is_file():
        raise SliceFileError(f"{path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SliceFileError(f"{path}: cannot read the GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise SliceFileError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


class PortLabels:
    """Labels of the top cell by text; layers holds (metal, key, (layer, datatype)) in search order."""

    def __init__(self, layout, top, layers, source, at):
        self.cell = top.name
        self.source = source
        self.at = at
        metals = list(dict.fromkeys(metal for metal, _, _ in layers))
        self.searched = metals[0] if len(metals) == 1 else f"{', '.join(metals[:-1])} or {metals[-1]}"

        self.found = {}
        for metal, key, calma in layers:
            index = layout.find_layer(db.LayerInfo(*calma))
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                point = db.Point(shape.text.x, shape.text.y)
                self.found.setdefault(shape.text_string, []).append((metal, key, point))

    def pieces(self, name, drawn):
        """Merged metal under each label of the port, once for each shape, from drawn regions by metal."""
        found = self.found.get(name)
        if not found:
            raise SliceFileError(f"{self.source}: port {name} has no label on {self.searched} in top cell {self.cell}")
        pieces = []
        for metal, key, point in found:
            marker = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            region = drawn[metal].interacting(marker)
            if region.is_empty():
                raise SliceFileError(f"{self.source}: label {name} on {key} at {self.at(point)} "
                                     f"has no drawn {metal} under it")
            if not any(metal == known.metal and (region ^ known.region).is_empty() for known in pieces):
                pieces.append(Piece(metal, region, point))
        return pieces

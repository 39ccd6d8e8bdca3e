import json
from dataclasses import dataclass
from pathlib import Path


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Contact:
    name: str
    layer: tuple
    border: int
    grid_size: int
    grid_spacing: int


class RuleTable:
    def __init__(self, data, path=None):
        self.data = data
        self.path = path
        self.name = data["table"]
        self.rules = data["rules"]
        self.fets = data["fets"]
        self.layers = {name: tuple(entry["calma"]) for name, entry in data["layers"].items()}
        self.grow = data["grow"]
        self.contacts = {
            name: Contact(name, tuple(entry["calma"]), entry["border"], entry["grid_size"], entry["grid_spacing"])
            for name, entry in data["contacts"].items()
        }

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path}: no rule table (run `chmig rules` first)")
        try:
            data = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise RuleError(f"{path}: not a rule table: {error}") from None
        for key in ("table", "rules", "fets", "layers", "grow", "contacts"):
            if key not in data:
                raise RuleError(f"{path}: rule table has no '{key}'")
        return cls(data, path)

    @property
    def nfet(self):
        return self.fets["nfet"]

    @property
    def pfet(self):
        return self.fets["pfet"]

    def entries(self, name, first=None, second=None, kind=None):
        found = []
        for rule in self.rules:
            if rule["name"] != name:
                continue
            if kind is not None and rule["kind"] != kind:
                continue
            if first is not None and first not in rule["types"]:
                continue
            if second is not None and second not in rule.get("other", []):
                continue
            found.append(rule)
        return found

    def rule(self, name, first=None, second=None, kind=None):
        found = self.entries(name, first, second, kind)
        if not found:
            where = ", ".join(str(t) for t in (first, second) if t)
            raise RuleError(f"{self.name}: no rule {name}" + (f" for {where}" if where else ""))
        values = sorted({rule["value"] for rule in found})
        if len(values) > 1:
            keys = "; ".join(f"{rule['key']} = {rule['value']}" for rule in found)
            raise RuleError(f"{self.name}: rule {name} is ambiguous here ({keys}), name the layer types")
        return values[0]

    def um(self, name, first=None, second=None, kind=None):
        return self.rule(name, first, second, kind) / 1000.0

    def layer(self, cif_name):
        if cif_name not in self.layers:
            raise RuleError(f"{self.name}: no layer {cif_name} in the layer map")
        return self.layers[cif_name]

    def contact(self, name):
        if name not in self.contacts:
            raise RuleError(f"{self.name}: no contact {name}")
        return self.contacts[name]

from dataclasses import dataclass

from chmig.geometry.draw import snap_up
from chmig.rules.table import RuleError

# Magic types of the compacted shapes; gates take the table's own fet names
ACTIVE = ("ndiff", "pdiff", "psd", "nsd", "nfet", "pfet")
DIFF_CUTS = ("ndc", "pdc")
TAP_CUTS = ("psc", "nsc")
LICON = DIFF_CUTS + TAP_CUTS + ("pc",)
CUTS = LICON + ("mcon", "via1", "via2")
CUT_GROUPS = ("licon", "mcon", "via1", "via2")

# the cut of each contact type, as the table's contacts name it
CONTACT_OF = {kind: "licon" for kind in LICON} | {"mcon": "mcon", "via1": "via1", "via2": "via2"}

WIDTH_RULES = {
    "ndiff": "diff/tap.1", "pdiff": "diff/tap.1", "psd": "diff/tap.1", "nsd": "diff/tap.1",
    "poly": "poly.1a", "li": "li.1", "m1": "met1.1", "m2": "met2.1", "m3": "met3.1", "nwell": "nwell.1",
}

SPACING_RULES = {
    "active": "diff/tap.3", "poly": "poly.2", "li": "li.3", "m1": "met1.2", "m2": "met2.2", "m3": "met3.2",
    "nwell": "nwell.2a", "licon": "licon.2", "mcon": "mcon.2", "via1": "via.2", "via2": "via2.2",
}

AREA_RULES = {"li": "li.6", "m1": "met1.6", "m2": "met2.6", "m3": "met3.6", "psd": "psd.10b", "nsd": "nsd.10b"}

# inner type, outer type: the rule of the least enclosure on every side and the rule of the
# greater one along one axis, None where the kit has none
ENCLOSURES = {
    ("ndc", "ndiff"): ("licon.5a", "licon.5c"),
    ("pdc", "pdiff"): ("licon.5a", "licon.5c"),
    ("psc", "psd"): (None, "licon.7"),
    ("nsc", "nsd"): (None, "licon.7"),
    ("pc", "poly"): ("licon.8", "licon.8a"),
    ("ndc", "li"): (None, "li.5"),
    ("pdc", "li"): (None, "li.5"),
    ("psc", "li"): (None, "li.5"),
    ("nsc", "li"): (None, "li.5"),
    ("pc", "li"): (None, "li.5"),
    ("mcon", "li"): (None, None),
    ("mcon", "m1"): ("met1.4", "met1.5"),
    ("via1", "m1"): ("via1 border", "via.5a"),
    ("via1", "m2"): ("via1 border", "met2.5"),
    ("via2", "m2"): ("via2 border", "via2.4a"),
    ("via2", "m3"): ("met3.4", None),
    ("pdiff", "nwell"): ("diff/tap.8", None),
    ("pfet", "nwell"): ("diff/tap.8", None),
    ("nsd", "nwell"): ("diff/tap.10", None),
}

# spacing between two types; where several rules name the pair, the greatest holds
CROSS_SPACINGS = {
    ("poly", "ndiff"): ("poly.4",),
    ("poly", "pdiff"): ("poly.4",),
    ("poly", "psd"): ("poly.5",),
    ("poly", "nsd"): ("poly.5",),
    ("pc", "ndiff"): ("licon.14",),
    ("pc", "nfet"): ("licon.14",),
    ("pc", "pdiff"): ("licon.9 + psdm.5a", "licon.14"),
    ("pc", "pfet"): ("licon.9 + psdm.5a", "licon.14"),
    ("pc", "psd"): ("licon.14",),
    ("pc", "nsd"): ("licon.14",),
    ("ndc", "nfet"): ("licon.11",),
    ("pdc", "pfet"): ("licon.11",),
    ("ndc", "poly"): ("licon.11",),
    ("pdc", "poly"): ("licon.11",),
    ("psc", "ndiff"): ("licon.5b",),
    ("psc", "nfet"): ("licon.5b",),
    ("nsc", "pdiff"): ("licon.5b",),
    ("nsc", "pfet"): ("licon.5b",),
    ("nwell", "ndiff"): ("diff/tap.9",),
    ("nwell", "nfet"): ("diff/tap.9",),
    ("nwell", "psd"): ("diff/tap.11",),
}

DIFFUSION = {"nfet": "ndiff", "pfet": "pdiff"}

LAYER_GROUP = {kind: "active" for kind in ACTIVE} | {kind: "licon" for kind in LICON} | {
    "poly": "poly", "li": "li", "m1": "m1", "m2": "m2", "m3": "m3", "nwell": "nwell",
    "mcon": "mcon", "via1": "via1", "via2": "via2",
}


@dataclass(frozen=True)
class Rule:
    name: str
    value: int


class RuleBook:
    """Values of one rule table, looked up by the Magic types of the compacted shapes."""

    def __init__(self, table):
        self.table = table
        device = table.data.get("device")
        if not isinstance(device, dict):
            raise RuleError(f"{table.name}: rule table has no 'device' block")
        self.fet_type = {"nfet": table.nfet, "pfet": table.pfet}
        self.device = device
        self._cache = {}

    def magic(self, kind):
        return self.fet_type.get(kind, kind)

    def find(self, name, first, second=None, kinds=None):
        """Greatest value of a rule between two types, in either order; None if the table has none."""
        key = (name, first, second, kinds)
        if key in self._cache:
            return self._cache[key]
        a, b = self.magic(first), None if second is None else self.magic(second)
        values = []
        for entry in self.table.entries(name):
            if kinds is not None and entry["kind"] not in kinds:
                continue
            types, other = entry["types"], entry.get("other", [])
            if b is None:
                if a in types:
                    values.append(entry["value"])
            elif (a in types and b in other) or (b in types and a in other):
                values.append(entry["value"])
        found = max(values) if values else None
        self._cache[key] = found
        return found

    def need(self, name, first, second=None, kinds=None):
        value = self.find(name, first, second, kinds)
        if value is None:
            where = first if second is None else f"{first} and {second}"
            raise RuleError(f"{self.table.name}: no rule {name} for {where}")
        return value

    # single layers

    def width(self, kind):
        """The width rule of a drawn layer, None for cuts and gates, whose sizes are fixed."""
        name = WIDTH_RULES.get(kind)
        if name is None:
            return None
        return Rule(name, self.need(name, kind, kinds=("width",)))

    def cut(self, kind):
        contact = self.table.contact(CONTACT_OF[kind])
        return Rule(f"{contact.name} size", contact.grid_size)

    def spacing(self, kind):
        group = LAYER_GROUP[kind]
        name = SPACING_RULES[group]
        if group in CUT_GROUPS:
            return Rule(name, self.table.contact(CONTACT_OF[kind]).grid_spacing)
        return Rule(name, self.need(name, kind, kind, kinds=("spacing",)))

    def margin(self, kind):
        """Least distance from the slice edge, half the layer's spacing, so abutting slices keep it."""
        rule = self.spacing(kind)
        return Rule(f"half {rule.name}", snap_up(-(-rule.value // 2)))

    def area(self, kind):
        name = AREA_RULES.get(kind)
        if name is None:
            return None
        return Rule(name, self.need(name, kind, kinds=("area",)))

    # pairs

    def pair_spacing(self, first, second):
        """Spacing between shapes of two types; for one layer group, its own spacing."""
        if LAYER_GROUP.get(first) == LAYER_GROUP.get(second):
            rules = [self.spacing(first)]
            if {first, second} <= set(ACTIVE) and first != second:
                rules += self._cross(first, second)
            return max(rules, key=lambda rule: rule.value)
        rules = self._cross(first, second)
        return max(rules, key=lambda rule: rule.value) if rules else None

    def _cross(self, first, second):
        names = CROSS_SPACINGS.get((first, second)) or CROSS_SPACINGS.get((second, first)) or ()
        found = []
        for name in names:
            if name == "licon.11":
                found.append(Rule(name, self.device["licon.11"]))
                continue
            # a table may list a rule for the diffusion and not for the gate's own type
            for a, b in ((first, second), (DIFFUSION.get(first, first), DIFFUSION.get(second, second))):
                value = self.find(name, a, b, kinds=("spacing", "edge"))
                if value is not None:
                    found.append(Rule(name, value))
                    break
        return found

    def enclosure(self, inner, outer):
        """(all sides, one axis) enclosure rules of inner by outer, or None if they are not a pair."""
        names = ENCLOSURES.get((inner, outer))
        if names is None:
            return None
        every, axis = names
        every_rule = Rule(f"{inner} in {outer}", 0) if every is None else self._surround(every, inner, outer)
        axis_rule = every_rule if axis is None else self._surround(axis, inner, outer)
        return every_rule, Rule(axis_rule.name, max(axis_rule.value, every_rule.value))

    def _surround(self, name, inner, outer):
        if name.endswith(" border"):
            return Rule(name, self.table.contact(name.split()[0]).border)
        value = self.find(name, inner, outer, kinds=("surround",))
        if value is None:
            value = self.need(name, DIFFUSION.get(inner, inner), outer, kinds=("surround",))
        return Rule(name, value)

    def fet_width(self, kind):
        return Rule("diff/tap.2", self.device["diff/tap.2"][kind])

    def gate_length(self):
        return Rule("poly.1a", self.device["poly.1a"])

    def endcap(self, kind):
        return Rule("poly.8", self.need("poly.8", "poly", kind, kinds=("overhang",)))

    def source_drain(self, diffusion, kind):
        return Rule("poly.7", self.need("poly.7", diffusion, kind, kinds=("overhang",)))

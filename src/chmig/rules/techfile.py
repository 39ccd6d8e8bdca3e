from dataclasses import dataclass
from pathlib import Path

from chmig.rules.table import RuleError


class TechError(RuleError):
    def __init__(self, path, line, text):
        self.path = path
        self.line = line
        self.text = text
        where = f"{path}:{line}" if line else str(path)
        super().__init__(f"{where}: {text}")


class Message(str):
    pass


@dataclass
class Line:
    number: int
    words: list

    @property
    def keyword(self):
        return self.words[0]


def split_words(text):
    words = []
    i = 0
    while i < len(text):
        if text[i].isspace():
            i += 1
            continue

        # a message runs to its closing quote or, if the quote is missing, to the end of the line
        if text[i] == '"':
            end = text.find('"', i + 1)
            if end < 0:
                end = len(text)
            words.append(Message(text[i + 1:end].strip()))
            i = end + 1
            continue

        j = i
        while j < len(text) and not text[j].isspace() and text[j] != '"':
            j += 1
        words.append(text[i:j])
        i = j
    return words


def logical_lines(text):
    pending = []
    start = None
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not pending and (not stripped or stripped.startswith("#")):
            continue
        if start is None:
            start = number
        if stripped.endswith("\\"):
            pending.append(stripped[:-1])
            continue
        pending.append(stripped)
        yield Line(start, split_words(" ".join(pending)))
        pending = []
        start = None
    if pending:
        yield Line(start, split_words(" ".join(pending)))


class TechFile:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TechError(self.path, None, "no such Magic tech file")
        try:
            text = self.path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise TechError(self.path, None, f"cannot read: {error}") from None
        self.sections = {}
        self.starts = {}
        self.split(text)

    def error(self, line, text):
        number = line.number if isinstance(line, Line) else line
        return TechError(self.path, number, text)

    def split(self, text):
        current = None
        for line in logical_lines(text):
            if current is None:
                if len(line.words) != 1 or isinstance(line.words[0], Message):
                    raise self.error(line, f"expected a section name, found '{' '.join(line.words)}'")
                current = line.words[0]
                if current in self.sections:
                    raise self.error(line, f"section '{current}' appears twice")
                self.sections[current] = []
                self.starts[current] = line.number
            elif line.words == ["end"]:
                current = None
            else:
                self.sections[current].append(line)
        if current is not None:
            raise self.error(self.starts[current], f"section '{current}' has no 'end'")

    def section(self, name):
        if name not in self.sections:
            raise self.error(None, f"no '{name}' section")
        return self.sections[name]


class Layers:
    def __init__(self, tech):
        self.tech = tech
        self.planes = {}
        self.types = {}
        self.names = {}
        self.home = {}
        self.order = {}
        self.residues = {}
        self.aliases = {}
        self.read_planes()
        self.read_types()
        self.read_contacts()
        self.read_aliases()

    # planes and types

    def read_planes(self):
        for line in self.tech.section("planes"):
            if len(line.words) != 1:
                raise self.tech.error(line, "a plane line holds one comma list")
            names = line.words[0].split(",")
            for name in names:
                self.planes[name] = names[0]

    def read_types(self):
        for line in self.tech.section("types"):
            if len(line.words) != 2:
                raise self.tech.error(line, "a type line holds a plane and a comma list of names")
            plane, names = line.words
            plane = plane.lstrip("-")
            if plane not in self.planes:
                raise self.tech.error(line, f"unknown plane '{plane}'")
            names = names.split(",")
            canonical = names[0]
            if canonical in self.names:
                raise self.tech.error(line, f"type '{canonical}' is defined twice")
            self.names[canonical] = names
            self.home[canonical] = self.planes[plane]
            self.order[canonical] = len(self.order)
            for name in names:
                if name in self.types:
                    raise self.tech.error(line, f"type name '{name}' is used twice")
                self.types[name] = canonical

    def read_contacts(self):
        for line in self.tech.section("contact"):
            if line.keyword == "stackable":
                continue
            if len(line.words) < 3:
                raise self.tech.error(line, "a contact line names the contact and at least two residues")
            contact = self.type_of(line.words[0], line)
            self.residues[contact] = [self.type_of(name, line) for name in line.words[1:]]

    def type_of(self, name, line):
        if name not in self.types:
            raise self.tech.error(line, f"unknown layer '{name}'")
        return self.types[name]

    # aliases

    def read_aliases(self):
        for line in self.tech.section("aliases"):
            if len(line.words) != 2:
                raise self.tech.error(line, "an alias line holds a name and a comma list")
            name, members = line.words
            if name in self.types or name in self.aliases:
                raise self.tech.error(line, f"alias '{name}' is already a layer name")
            self.aliases[name] = self.expand(members, line)[0]

    # layer lists

    def star(self, canonical):
        found = {canonical}
        for contact, residues in self.residues.items():
            if canonical in residues:
                found.add(contact)
        return found

    def planes_of(self, canonical):
        found = {self.home[canonical]}
        for residue in self.residues.get(canonical, []):
            found.add(self.home[residue])
        return found

    def expand_one(self, word, line):
        base, _, plane = word.partition("/")
        if plane:
            if plane not in self.planes:
                raise self.tech.error(line, f"unknown plane '{plane}' in '{word}'")
            plane = self.planes[plane]
        starred = base.startswith("*")
        name = base[1:] if starred else base
        if name in self.types:
            canonical = self.types[name]
            found = self.star(canonical) if starred else {canonical}
            if plane and plane not in self.planes_of(canonical):
                raise self.tech.error(line, f"'{name}' has no image on plane '{plane}'")
        elif name in self.aliases and not starred:
            found = set(self.aliases[name])
        else:
            raise self.tech.error(line, f"unknown layer '{word}'")
        return found, plane or None

    def expand(self, text, line):
        if isinstance(text, Message) or not text:
            raise self.tech.error(line, "expected a layer list")
        found = set()
        planes = set()
        for word in text.split(","):
            if not word:
                raise self.tech.error(line, f"empty name in layer list '{text}'")
            types, plane = self.expand_one(word, line)
            found |= types
            if plane:
                planes.add(plane)
        return frozenset(found), sorted(planes)

    def sorted(self, types):
        return sorted(types, key=self.order.__getitem__)

    def all_names(self, types):
        return [name for canonical in self.sorted(types) for name in self.names[canonical]]

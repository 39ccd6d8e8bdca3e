import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class LogicError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([01])|(.))")


class Expression:
    """A Boolean function over pin names with !, &, ^, | and parentheses, as Liberty writes it."""

    def __init__(self, text):
        self.text = text
        self.tokens = []
        for name, constant, other in TOKEN.findall(text):
            if name:
                self.tokens.append(("name", name))
            elif constant:
                self.tokens.append(("constant", int(constant)))
            elif other.strip():
                if other not in "!&|^()":
                    raise LogicError(f"function '{text}': unexpected '{other}'")
                self.tokens.append(("operator", other))
        if not self.tokens:
            raise LogicError("empty function")
        self.position = 0
        self.tree = self.parse_or()
        if self.position != len(self.tokens):
            raise LogicError(f"function '{text}': unexpected {self.tokens[self.position][1]!r}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        if token[0] is None:
            raise LogicError(f"function '{self.text}' ends too soon")
        self.position += 1
        return token

    def parse_binary(self, operator, lower):
        terms = [lower()]
        while self.peek() == ("operator", operator):
            self.take()
            terms.append(lower())
        return terms[0] if len(terms) == 1 else (operator, terms)

    # Liberty's order: inversion, then exclusive or, then and, then or
    def parse_or(self):
        return self.parse_binary("|", self.parse_and)

    def parse_and(self):
        return self.parse_binary("&", self.parse_xor)

    def parse_xor(self):
        return self.parse_binary("^", self.parse_not)

    def parse_not(self):
        kind, value = self.take()
        if (kind, value) == ("operator", "!"):
            return ("!", [self.parse_not()])
        if (kind, value) == ("operator", "("):
            inner = self.parse_or()
            if self.take() != ("operator", ")"):
                raise LogicError(f"function '{self.text}': missing ')'")
            return inner
        if kind in ("name", "constant"):
            return (kind, value)
        raise LogicError(f"function '{self.text}': unexpected {value!r}")

    def written(self, invert="!", node=None):
        """The function with every operation in parentheses, so that no reader's precedence matters."""
        node = self.tree if node is None else node
        kind, body = node
        if kind in ("name", "constant"):
            return str(body)
        if kind == "!":
            return f"{invert}{self.written(invert, body[0])}"
        return "(" + f" {kind} ".join(self.written(invert, child) for child in body) + ")"

    def names(self, node=None):
        node = self.tree if node is None else node
        if node[0] == "name":
            return {node[1]}
        if node[0] == "constant":
            return set()
        return set().union(*(self.names(child) for child in node[1]))

    def __call__(self, values, node=None):
        node = self.tree if node is None else node
        kind, body = node
        if kind == "name":
            if body not in values:
                raise LogicError(f"function '{self.text}': no value for {body}")
            return int(bool(values[body]))
        if kind == "constant":
            return body
        results = [self(values, child) for child in body]
        if kind == "!":
            return 1 - results[0]
        if kind == "&":
            return int(all(results))
        if kind == "|":
            return int(any(results))
        return sum(results) % 2


@dataclass
class CellLogic:
    name: str
    pairs: list
    outputs: dict

    @property
    def inputs(self):
        return [rail for pair in self.pairs for rail in pair]

    def patterns(self):
        """Every legal dual-rail input pattern: one rail of each pair high."""
        found = []
        for choice in itertools.product((1, 0), repeat=len(self.pairs)):
            pattern = {}
            for (true, complement), value in zip(self.pairs, choice):
                pattern[true], pattern[complement] = value, 1 - value
            found.append(pattern)
        return found

    def evaluate(self, pattern):
        return {output: function(pattern) for output, function in self.outputs.items()}


def load_logic(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: no logic description")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LogicError(f"{path}: not a logic description: {error}") from None
    pairs = data.get("pairs")
    if not (isinstance(pairs, list) and pairs
            and all(isinstance(pair, list) and len(pair) == 2 and all(isinstance(rail, str) for rail in pair)
                    for pair in pairs)):
        raise LogicError(f"{path}: 'pairs' must list [true, complement] rail names")
    rails = [rail for pair in pairs for rail in pair]
    if len(set(rails)) != len(rails):
        raise LogicError(f"{path}: a rail is named twice in 'pairs'")
    outputs = data.get("outputs")
    if not isinstance(outputs, dict) or len(outputs) != 2:
        raise LogicError(f"{path}: 'outputs' must give the function of both output rails")
    functions = {}
    for output, text in outputs.items():
        if not isinstance(text, str):
            raise LogicError(f"{path}: output {output} has no function text")
        try:
            function = Expression(text)
        except LogicError as error:
            raise LogicError(f"{path}: output {output}: {error}") from None
        unknown = function.names() - set(rails)
        if unknown:
            raise LogicError(f"{path}: output {output} reads {', '.join(sorted(unknown))}, which 'pairs' does not name")
        functions[output] = function
    logic = CellLogic(cell, [tuple(pair) for pair in pairs], functions)

    # exactly one output rail high for every legal pattern
    for pattern in logic.patterns():
        values = logic.evaluate(pattern)
        if sorted(values.values()) != [0, 1]:
            text = " ".join(f"{rail}={value}" for rail, value in pattern.items())
            raise LogicError(f"{path}: outputs are not complementary for {text}")
    return logic

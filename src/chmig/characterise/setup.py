import tomllib
from dataclasses import dataclass
from pathlib import Path

from chmig.characterise.logic import LogicError
from chmig.characterise.spice import Corner


class ConfigError(Exception):
    pass


@dataclass
class CellConfig:
    name: str
    ports: list
    step: float
    vectors: list
    levels: dict


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no {what}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"{path}: not a {what}: {error}") from None


def signoff_cell(path, cell):
    """The cell's own entry in the sign-off configuration: ports, step_ns, vectors, levels."""
    data = read_toml(path, "sign-off configuration")
    entries = [entry for entry in data.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1:
        raise ConfigError(f"{path}: {len(entries)} [[cell]] entries name {cell}")
    entry = entries[0]
    for key in ("ports", "step_ns", "vectors"):
        if key not in entry:
            raise ConfigError(f"{path}: [[cell]] {cell} has no '{key}'")
    step = entry["step_ns"]
    if isinstance(step, bool) or not isinstance(step, (int, float)) or step <= 0:
        raise ConfigError(f"{path}: [[cell]] {cell}: step_ns must be a positive number")
    return CellConfig(cell, entry["ports"].split(), step * 1e-9, list(entry["vectors"]), dict(entry.get("levels", {})))


def signoff_corner(path, name):
    data = read_toml(path, "sign-off configuration")
    for entry in data.get("corner", []):
        if entry.get("name") == name:
            try:
                return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
            except (KeyError, TypeError, ValueError) as error:
                raise ConfigError(f"{path}: corner {name} lacks process, vdd or temp ({error})") from None
    raise ConfigError(f"{path}: no corner {name}")


def parse_vectors(vectors, logic):
    """Cycles of a four-phase vector list: for every PC rise, the input pattern and whether it is judged.

    Each vector is 'PIN=0|1 ...', optionally led by '?'. Inputs may change only while PC
    is low, and every rail must be low again before PC falls, else the list is refused.
    """
    levels = {rail: 0 for rail in logic.inputs}
    levels["PC"] = 0
    cycles = []
    for number, text in enumerate(vectors):
        words = text.split()
        judged = not (words and words[0] == "?")
        if not judged:
            words = words[1:]
        if not words:
            raise LogicError(f"vector {number} sets no pin")
        changes = {}
        for word in words:
            pin, equals, value = word.partition("=")
            if not equals or value not in ("0", "1") or pin not in levels:
                raise LogicError(f"vector {number}: '{word}' is not PIN=0 or PIN=1 for a pin of the cell")
            changes[pin] = int(value)
        if "PC" in changes and len(changes) > 1:
            raise LogicError(f"vector {number}: PC changes together with an input")
        if "PC" not in changes and levels["PC"] == 1 and any(value for value in changes.values()):
            raise LogicError(f"vector {number}: an input rises while PC is high")
        if changes.get("PC") == 0 and any(levels[rail] for rail in logic.inputs):
            raise LogicError(f"vector {number}: PC falls before every input rail is low again")
        if changes.get("PC") == 1 and levels["PC"] == 0:
            pattern = {rail: levels[rail] for rail in logic.inputs}
            if pattern not in logic.patterns():
                text = " ".join(f"{rail}={value}" for rail, value in pattern.items())
                raise LogicError(f"vector {number}: PC rises on an illegal input pattern ({text})")
            cycles.append((pattern, judged))
        levels.update(changes)
    return cycles


def first_histories(cycles, logic):
    """For each pattern, the pattern of the cycle before its first judged occurrence (None: none before)."""
    histories = {}
    for index, (pattern, judged) in enumerate(cycles):
        key = tuple(sorted(pattern.items()))
        if judged and key not in histories:
            histories[key] = cycles[index - 1][0] if index else None
    missing = [pattern for pattern in logic.patterns() if tuple(sorted(pattern.items())) not in histories]
    if missing:
        text = "; ".join(" ".join(f"{rail}={value}" for rail, value in pattern.items()) for pattern in missing)
        raise LogicError(f"the vectors never judge {text}")
    return histories


def changes_covered(cycles):
    """Ordered pairs of patterns that follow each other among the judged cycles."""
    pairs = set()
    for (before, _), (after, judged) in zip(cycles, cycles[1:]):
        if judged:
            pairs.add((tuple(sorted(before.items())), tuple(sorted(after.items()))))
    return pairs

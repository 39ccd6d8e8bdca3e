import argparse
import dataclasses
import sys
from pathlib import Path

from chmig.compact.compactor import CompactError, Compactor
from chmig.compact.graph import GRID
from chmig.compact.retarget import RetargetError, classify, frame_of
from chmig.geometry.draw import DrawError, load_template
from chmig.geometry.model import ModelError, load_slice
from chmig.rules.table import RuleError, RuleTable
from chmig.slicefile import SliceFileError

TABLES = ("min_sc", "min", "relaxed")


class PitchError(Exception):
    pass


@dataclasses.dataclass
class Least:
    cell: str
    table: str
    pitch: int
    width: int
    short: object


@dataclasses.dataclass
class Short:
    """Why a slice does not fit a pitch: a positive cycle, or a row that cannot be drawn."""

    text: str
    rules: list
    shortfall_um: float = None


def fits(model, table, template, pitch):
    """The compacted slice at this pitch, or the Short that stops it."""
    at_pitch = dict(template, pitch_um=pitch / 1000)
    try:
        frame = frame_of(at_pitch, table)
    except DrawError as error:
        return None, Short(f"the template's row does not fit: {error}", [])
    try:
        result = Compactor(classify(model), table, frame, model.boundary).run()
    except CompactError as error:
        if error.infeasible is None:
            raise
        cycle = error.infeasible
        return None, Short(str(error), cycle.rules, cycle.shortfall_um)
    return result, None


def least_pitch(model, table, template, low=1000, high=None):
    """Least pitch on the 5 nm grid at which the slice compacts into the template's row, by bisection.

    The search takes the slice to fit at every pitch above its least one, which holds because
    the pitch only bounds the top edge and the row's heights move up with it.
    """
    high = high or 2 * model.boundary[3]
    result, short = fits(model, table, template, high)
    if result is None:
        raise PitchError(f"{model.cell} does not fit the {table.name} rules even at {high / 1000:.3f} um: "
                         f"{short.text}")
    best = (high, result)
    low = low // GRID * GRID
    _, short = fits(model, table, template, low)
    if short is None:
        raise PitchError(f"{model.cell} fits the {table.name} rules at {low / 1000:.3f} um, the bottom of the search")
    while best[0] - low > GRID:
        middle = (low + best[0]) // 2 // GRID * GRID
        result, found = fits(model, table, template, middle)
        if result is None:
            low, short = middle, found
        else:
            best = (middle, result)
    return Least(model.cell, table.name, best[0], best[1].width, short)


def write_report(path, template, found, source_pitch):
    cells = list(dict.fromkeys(least.cell for least in found))
    tables = [name for name in TABLES if any(least.table == name for least in found)]
    lines = [
        "# Least slice pitch",
        "",
        f"Written by `chmig min-pitch` on the {template} template. Each source slice is compacted under each",
        "rule table at pitches on the 5 nm grid into the template's row (rails, li rails and n-well as the",
        "slice generators place them at that pitch), and the least pitch at which it fits is given.",
        "Contacts are single. The reason at 5 nm less is the chain of rules on the positive cycle, or",
        "the row that cannot be drawn.",
        "",
        "| slice | " + " | ".join(f"{name} (um)" for name in tables) + " |",
        "|---|" + "---|" * len(tables),
    ]
    for cell in cells:
        row = []
        for name in tables:
            least = next(item for item in found if item.cell == cell and item.table == name)
            row.append(f"{least.pitch / 1000:.3f}")
        lines.append(f"| {cell} | " + " | ".join(row) + " |")
    lines += ["", f"The template's pitch is {source_pitch / 1000:.3f} um.", "", "## Chains at 5 nm less", ""]
    for least in found:
        at = f"- {least.cell}, {least.table} at {(least.pitch - GRID) / 1000:.3f} um:"
        if least.short.rules:
            lines.append(f"{at} short by {least.short.shortfall_um:.3f} um on {' -> '.join(least.short.rules)}")
        else:
            lines.append(f"{at} {least.short.text}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def cli(argv):
    parser = argparse.ArgumentParser(prog="chmig min-pitch",
                                     description="least pitch of every source slice under each rule table")
    parser.add_argument("slices", nargs="+", help="source slice layouts, each with its port file beside it")
    parser.add_argument("--template", required=True, help="template the slices were drawn on")
    parser.add_argument("--rules", required=True, help="folder of the rule tables and layer map")
    parser.add_argument("--tables", nargs="+", default=list(TABLES), choices=TABLES)
    parser.add_argument("-o", "--output", required=True, help="report to write")
    try:
        args = parser.parse_args(argv)
    except SystemExit as exit:
        return exit.code if isinstance(exit.code, int) else 2
    output = Path(args.output)
    if output.is_file():
        output.unlink()
    try:
        template = load_template(args.template)
        frame = frame_of(template)
        rules = Path(args.rules)
        tables = [RuleTable.load(rules / f"{name}.json") for name in args.tables]
        found = []
        for gds in args.slices:
            gds = Path(gds)
            model = load_slice(gds, gds.with_suffix(".json"), rules / "layermap.json")
            for table in tables:
                least = least_pitch(model, table, template)
                found.append(least)
                print(f"chmig min-pitch: {model.cell} under {table.name}: {least.pitch / 1000:.3f} um")
        write_report(output, template["name"], found, frame.pitch)
    except (PitchError, CompactError, RetargetError, DrawError, RuleError, ModelError, SliceFileError) as error:
        print(f"chmig min-pitch: {error}", file=sys.stderr)
        return 1

    # the template must hold the relaxed drawing of every slice (design review R4)
    relaxed = [least for least in found if least.table == "relaxed"]
    widest = max(relaxed, key=lambda least: least.pitch, default=None)
    if widest and widest.pitch > frame.pitch:
        print(f"chmig min-pitch: {widest.cell} needs {widest.pitch / 1000:.3f} um under relaxed, above the "
              f"{template['name']} pitch of {frame.pitch / 1000:.3f} um", file=sys.stderr)
        return 1
    return 0

import argparse
import dataclasses
import sys
from pathlib import Path

from chmig.compact.compactor import CompactError, Compactor, compact_row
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
    widths: list
    short: CompactError


def fits(models, table, frame, pitch):
    """The compacted slices of one row at this pitch, or the CompactError of a positive cycle."""
    frame = dataclasses.replace(frame, pitch=pitch)
    try:
        results = compact_row([Compactor(classify(model), table, frame, model.boundary) for model in models])
    except CompactError as error:
        if error.infeasible is None:
            raise
        return None, error
    return results, None


def least_pitch(models, table, frame, low=1000, high=None):
    """Least pitch on the 5 nm grid at which slices that share a row compact, by bisection.

    The search takes the row to fit at every pitch above its least one, which holds because
    the pitch only bounds the top edge and a larger bound never adds a constraint.
    """
    name = " and ".join(model.cell for model in models)
    high = high or 2 * max(model.boundary[3] for model in models)
    results, error = fits(models, table, frame, high)
    if results is None:
        raise PitchError(f"{name} does not fit the {table.name} rules even at {high / 1000:.3f} um: {error}")
    best = (high, results)
    low = low // GRID * GRID
    _, short = fits(models, table, frame, low)
    if short is None:
        raise PitchError(f"{name} fits the {table.name} rules at {low / 1000:.3f} um, the bottom of the search")
    while best[0] - low > GRID:
        middle = (low + best[0]) // 2 // GRID * GRID
        results, error = fits(models, table, frame, middle)
        if results is None:
            low, short = middle, error
        else:
            best = (middle, results)
    return Least(name, table.name, best[0], [result.width for result in best[1]], short)


def write_report(path, template, found, source_pitch):
    cells = list(dict.fromkeys(least.cell for least in found))
    tables = [name for name in TABLES if any(least.table == name for least in found)]
    lines = [
        "# Least slice pitch",
        "",
        f"Written by `chmig min-pitch` on the {template} template. Each source slice, and then all of them",
        "as one row whose rails, li rails and n-well they share, is compacted under each rule table at",
        "pitches on the 5 nm grid, and the least pitch at which it fits is given. Contacts are single.",
        "The rule chain is the positive cycle that stops the slice or the row at 5 nm less.",
        "",
        "| slice | " + " | ".join(f"{name} (um)" for name in tables) + " |",
        "|---|" + "---|" * len(tables),
    ]
    for cell in cells:
        row = []
        for name in tables:
            least = next(item for item in found if item.cell == cell and item.table == name)
            row.append(f"{least.pitch / 1000:.3f}")
        title = "row" if " and " in cell else cell
        lines.append(f"| {title} | " + " | ".join(row) + " |")
    lines += ["", f"The template's pitch is {source_pitch / 1000:.3f} um.", "", "## Chains at 5 nm less", ""]
    for least in found:
        rules = " -> ".join(least.short.infeasible.rules)
        lines.append(f"- {least.cell}, {least.table} at {(least.pitch - GRID) / 1000:.3f} um: short by "
                     f"{least.short.infeasible.shortfall_um:.3f} um on {rules}")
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
        models = []
        for gds in args.slices:
            gds = Path(gds)
            models.append(load_slice(gds, gds.with_suffix(".json"), rules / "layermap.json"))
        groups = [[model] for model in models] + ([models] if len(models) > 1 else [])
        for group in groups:
            for table in tables:
                least = least_pitch(group, table, frame)
                found.append(least)
                print(f"chmig min-pitch: {least.cell} under {table.name}: {least.pitch / 1000:.3f} um")
        write_report(output, template["name"], found, frame.pitch)
    except (PitchError, CompactError, RetargetError, DrawError, RuleError, ModelError, SliceFileError) as error:
        print(f"chmig min-pitch: {error}", file=sys.stderr)
        return 1

    # the template must hold the relaxed drawing of every slice and of the row (design review R4)
    relaxed = [least for least in found if least.table == "relaxed"]
    widest = max(relaxed, key=lambda least: least.pitch, default=None)
    if widest and widest.pitch > frame.pitch:
        print(f"chmig min-pitch: {widest.cell} needs {widest.pitch / 1000:.3f} um under relaxed, above the "
              f"{template['name']} pitch of {frame.pitch / 1000:.3f} um", file=sys.stderr)
        return 1
    return 0

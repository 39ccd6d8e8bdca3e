import argparse
import json
import math
import os
import sys
from pathlib import Path

from chmig.characterise import arcs, constraints, ramp
from chmig.characterise.logic import LogicError, load_logic
from chmig.characterise.models import ModelError
from chmig.characterise.setup import (ConfigError, first_histories, parse_vectors, read_toml, signoff_cell,
                                      signoff_corner)
from chmig.characterise.spice import Bench, Corner, Run, SpiceError
from chmig.characterise.stimulus import FAST_EDGE, RAMP_FROM_SLEW, four_phase, waveforms
from chmig.characterise.waveform import MeasureError

NS, FF = 1e-9, 1e-15

# rounds of bracketing; each narrows the bracket eightfold
ROUNDS = 4


def grid(path):
    data = read_toml(path, "characterisation grid")
    try:
        loads = [float(value) * FF for value in data["loads_ff"]]
        last = float(data["last_slew_ns"]) * NS
        quarters = [float(value) * NS for value in data["safe_quarters_ns"]]
        conditions = data["safe_ramp"]
    except (KeyError, TypeError, ValueError) as error:
        raise ConfigError(f"{path}: needs loads_ff, last_slew_ns, safe_quarters_ns and [[safe_ramp]] ({error})") from None
    if sorted(loads) != loads or len(set(loads)) != len(loads) or loads[0] <= 0:
        raise ConfigError(f"{path}: loads_ff must rise from a positive value")
    if sorted(quarters) != quarters or quarters[0] <= 0:
        raise ConfigError(f"{path}: safe_quarters_ns must rise from a positive value")
    return {"loads": loads, "last_slew": last, "quarters": quarters, "conditions": conditions}


def slews_from(safe_quarter, last):
    """Slew index: the safe ramp (as a 20-80% slew), the last slew and their geometric mean,
    each on a 10 ps grid and all three apart."""
    grid_ps = 10
    first = max(grid_ps, round(0.6 * safe_quarter * 1e12 / grid_ps) * grid_ps)
    final = round(last * 1e12 / grid_ps) * grid_ps
    if abs(final - last * 1e12) > 1e-6:
        raise ConfigError(f"the last slew {last * 1e9:g} ns is not on the {grid_ps} ps grid")
    middle = round(math.sqrt(first * final) / grid_ps) * grid_ps
    if not first < middle < final:
        raise ConfigError(f"the safe slew {first / 1000:.3f} ns leaves no room below the last slew "
                          f"{final / 1000:.3f} ns for a middle point")
    return [first * 1e-12, middle * 1e-12, last]


# safe ramp

def safe_ramp(cell, logic, netlist, conditions, quarters, load, folder):
    found = []
    for condition in conditions:
        corner = Corner(condition["name"], condition["process"], float(condition["vdd"]), float(condition["temp"]))
        bench = Bench(cell, netlist, corner, logic.inputs + ["PC"], list(logic.outputs), Path(folder) / corner.name)
        runs = ramp.ramp_runs(bench, logic, quarters, load, corner.vdd)
        waves = bench.simulate()
        results = []
        for index in runs:
            run, wave = bench.runs[index], waves[index]
            # the first cycle has no residual before it, so only the later ones are judged
            checks = list(zip(run.tag["patterns"], run.tag["samples"]))[1:]
            works = all(constraints.settled_right(wave, logic, pattern, time, corner.vdd) for pattern, time in checks)
            results.append((run.tag["quarter"], works))
        safe = ramp.shortest_safe(results)
        found.append({"corner": condition["name"], "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                      "load": load, "quarter": safe,
                      "results": [{"quarter": quarter, "works": works} for quarter, works in results]})
    return found


# arcs, capacitance and constraints at one corner

def capacitance_runs(bench, logic, histories, step, vdd, load):
    order = []
    for pattern in logic.patterns():
        cycles, _ = arcs.with_history(pattern, histories)
        vectors = four_phase(cycles, logic.inputs) + [{}]
        sources, _ = waveforms(vectors, logic.inputs + ["PC"], step, vdd)
        bench.add(Run(sources, {output: load for output in logic.outputs}, stop=len(vectors) * step,
                      resolution=step / 20))
        order.append(vectors)
    return order


def charges(vectors, wave, step, vdd):
    """Charge over swing that each source delivers at each of its edges."""
    found = {}
    levels = {}
    for index, vector in enumerate(vectors):
        for pin, value in vector.items():
            previous = levels.get(pin, 0)
            levels[pin] = value
            if index == 0 or value == previous:
                continue
            current = wave[f"i:{pin}"]
            start, stop = index * step - FAST_EDGE, index * step + step / 2
            times, values = current.times, current.values
            charge = 0.0
            for k in range(1, len(times)):
                if times[k - 1] >= start and times[k] <= stop:
                    charge -= (values[k] + values[k - 1]) / 2 * (times[k] - times[k - 1])
            found.setdefault(pin, []).append(abs(charge) / vdd)
    return found


def characterise(cell, logic, netlist, config, corner, slews, loads, folder, full_library=False):
    histories = first_histories(parse_vectors(config.vectors, logic), logic)
    bench = Bench(cell, netlist, corner, logic.inputs + ["PC"], list(logic.outputs), folder, full_library)
    step, vdd = config.step, corner.vdd

    arc_points = arcs.arc_runs(bench, logic, histories, slews, loads, step, vdd)
    arc_count = len(bench.runs)
    capacitance_vectors = capacitance_runs(bench, logic, histories, step, vdd, loads[0])
    capacitance_end = len(bench.runs)

    # constraints: each rail of each pattern that raises it, at every slew and the largest load
    constraint_sets = []
    for slew in slews:
        ramp_time = slew * RAMP_FROM_SLEW
        for pattern in logic.patterns():
            before = histories[arcs.key(pattern)]
            if before is None:
                continue
            for rail in logic.inputs:
                if not pattern[rail] or not controls(logic, pattern, rail):
                    continue
                reference = constraints.reference_run(bench, logic, before, pattern, slew, loads[-1], step, vdd)
                for kind in ("setup", "hold"):
                    span = (-step / 2 - ramp_time, step / 2 + ramp_time)
                    grid_offsets = constraints.offsets(*span)
                    runs = constraints.constraint_runs(bench, logic, before, pattern, rail, kind, slew, loads[-1],
                                                       step, vdd, grid_offsets)
                    constraint_sets.append({"slew": slew, "pattern": pattern, "before": before, "pin": rail,
                                            "kind": kind, "runs": runs, "reference_run": reference})

    waves = bench.simulate()
    results = {"arcs": arcs.measure_arcs(arc_points, bench.runs[:arc_count], waves[:arc_count], step, vdd)}

    capacitance = {}
    for vectors, wave in zip(capacitance_vectors, waves[arc_count:capacitance_end]):
        for pin, values in charges(vectors, wave, step, vdd).items():
            capacitance.setdefault(pin, []).extend(values)
    results["capacitance"] = {pin: {"min": min(values), "max": max(values)} for pin, values in capacitance.items()}

    # constraints: each later round is one more process over every bracket
    for entry in constraint_sets:
        index = entry["reference_run"]
        found = constraints.delay(waves[index], logic, entry["pattern"], bench.runs[index], vdd)
        if found is None or not constraints.settled_right(waves[index], logic, entry["pattern"],
                                                          bench.runs[index].tag["sample"], vdd):
            raise MeasureError(f"{cell}: the reference flip for {entry['kind']} of {entry['pin']} does not settle")
        entry["reference"] = found
    brackets = [judge(entry, entry["runs"], bench, waves, logic, vdd, cell) for entry in constraint_sets]
    for round_number in range(1, ROUNDS):
        refine = Bench(cell, netlist, corner, logic.inputs + ["PC"], list(logic.outputs),
                       Path(folder) / f"round{round_number}", full_library)
        for entry, bracket in zip(constraint_sets, brackets):
            entry["runs"] = constraints.constraint_runs(refine, logic, entry["before"], entry["pattern"], entry["pin"],
                                                        entry["kind"], entry["slew"], loads[-1], step, vdd,
                                                        constraints.offsets(*bracket))
        refined = refine.simulate()
        brackets = [judge(entry, entry["runs"], refine, refined, logic, vdd, cell) for entry in constraint_sets]
    results["constraints"] = []
    for entry, (low, high) in zip(constraint_sets, brackets):
        # setup: the data may come at most 'low' after the clock; hold: it must stay until 'high'
        value = -low if entry["kind"] == "setup" else high
        results["constraints"].append({"pin": entry["pin"], "kind": entry["kind"], "slew": entry["slew"],
                                       "pattern": entry["pattern"], "before": entry["before"], "value": value,
                                       "bracket": [low, high]})
    return results


def controls(logic, pattern, rail):
    """Whether the pattern's outputs change when this rail's pair takes its other value."""
    pair = next(pair for pair in logic.pairs if rail in pair)
    other = dict(pattern)
    for name in pair:
        other[name] = 1 - pattern[name]
    return logic.evaluate(other) != logic.evaluate(pattern)


def judge(entry, indices, bench, waves, logic, vdd, cell):
    outcome = [(bench.runs[index].tag["offset"],
                constraints.on_time(waves[index], logic, entry["pattern"], bench.runs[index], vdd, entry["reference"]))
               for index in indices]
    try:
        return constraints.boundary(outcome, entry["kind"])
    except ValueError as error:
        raise MeasureError(f"{cell} {entry['kind']} of {entry['pin']} at slew {entry['slew'] * 1e9:.3f} ns: {error}") from None


def cli(argv):
    parser = argparse.ArgumentParser(prog="chmig characterise")
    parser.add_argument("what", choices=("safe-ramp", "corner"))
    parser.add_argument("--cell", required=True)
    parser.add_argument("--logic", required=True, help="slices/SLICE.toml")
    parser.add_argument("--netlist", required=True, help="netlist written by signoff extract")
    parser.add_argument("--config", required=True, help="sign-off configuration with the cell's vectors")
    parser.add_argument("--grid", required=True, help="characterisation grid")
    parser.add_argument("--corner", help="corner of the sign-off configuration")
    parser.add_argument("--safe-ramp", help="safe-ramp results of the cell")
    parser.add_argument("--work", required=True, help="run folder")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    output = Path(args.output)
    output.unlink(missing_ok=True)
    try:
        logic = load_logic(args.logic, args.cell)
        settings = grid(args.grid)
        if args.what == "safe-ramp":
            found = safe_ramp(args.cell, logic, args.netlist, settings["conditions"], settings["quarters"],
                              settings["loads"][-1], args.work)
            data = {"cell": args.cell, "safe_ramp": found}
        else:
            if not args.corner or not args.safe_ramp:
                raise ConfigError("a corner run needs --corner and --safe-ramp")
            config = signoff_cell(args.config, args.cell)
            corner = signoff_corner(args.config, args.corner)
            try:
                safe = json.loads(Path(args.safe_ramp).read_text())
                entry = next((item for item in safe["safe_ramp"] if item["corner"] == corner.name), None)
            except (KeyError, TypeError) as error:
                raise ConfigError(f"{args.safe_ramp}: not safe-ramp results ({error!r})") from None
            if entry is None or entry["quarter"] is None:
                raise ConfigError(f"{args.safe_ramp}: no safe ramp found for corner {corner.name}")
            slews = slews_from(entry["quarter"], settings["last_slew"])
            results = characterise(args.cell, logic, args.netlist, config, corner, slews, settings["loads"], args.work)
            data = {"cell": args.cell, "corner": corner.__dict__, "slews": slews, "loads": settings["loads"],
                    "step": config.step, "outputs": {name: function.text for name, function in logic.outputs.items()},
                    "inputs": logic.inputs, **results}
    except (ConfigError, LogicError, ModelError, SpiceError, MeasureError, OSError, json.JSONDecodeError) as error:
        print(f"chmig characterise: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(output.name + ".part")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(temporary, output)
    print(f"chmig characterise: wrote {output}")
    return 0

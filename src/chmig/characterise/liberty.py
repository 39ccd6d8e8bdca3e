import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

from chmig.characterise.logic import Expression, LogicError

SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.MULTILINE)
LIBRARY_NAME = "chmig"


class LibertyError(Exception):
    pass


def corner_label(corner):
    temp = corner["temp"]
    sign = "n" if temp < 0 else ""
    volts = f"{corner['vdd']:.2f}".replace(".", "v")
    return f"{corner['process']}_{sign}{abs(temp):03.0f}C_{volts}"


def cell_area(lef):
    path = Path(lef)
    if not path.is_file():
        raise LibertyError(f"{path}: no LEF for the cell area")
    found = SIZE.search(path.read_text())
    if not found:
        raise LibertyError(f"{path}: no SIZE line")
    return float(found.group(1)) * float(found.group(2))


def load_results(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no characterisation results")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: not characterisation results: {error}") from None
    for key in ("cell", "corner", "slews", "loads", "arcs", "capacitance", "constraints", "outputs", "inputs"):
        if key not in data:
            raise LibertyError(f"{path}: results have no '{key}'")
    return data


def arc_tables(data, output, sense):
    """Delay and transition over slew and load, from the slowest pattern at each point."""
    delays, transitions = [], []
    for slew in data["slews"]:
        delay_row, transition_row = [], []
        for load in data["loads"]:
            records = [record for record in data["arcs"] if record["output"] == output and record["sense"] == sense
                       and record["slew"] == slew and record["load"] == load]
            if not records:
                raise LibertyError(f"{data['cell']}: no {sense} of {output} at slew {slew:.3e} s and load {load:.3e} F")
            slowest = max(records, key=lambda record: record["delay"])
            delay_row.append(slowest["delay"])
            transition_row.append(slowest["transition"])
        delays.append(delay_row)
        transitions.append(transition_row)
    return delays, transitions


def constraint_table(data, pin, kind):
    values = []
    for slew in data["slews"]:
        found = [entry["value"] for entry in data["constraints"]
                 if entry["pin"] == pin and entry["kind"] == kind and entry["slew"] == slew]
        if not found:
            raise LibertyError(f"{data['cell']}: no {kind} of {pin} at slew {slew:.3e} s")
        values.append(max(found))
    return values


def capacitance(data, pin):
    if pin not in data["capacitance"]:
        raise LibertyError(f"{data['cell']}: no capacitance measured on {pin}")
    span = data["capacitance"][pin]
    if span["min"] <= 0 or span["max"] < span["min"]:
        raise LibertyError(f"{data['cell']}: capacitance of {pin} is not a positive span")
    # the geometric middle lies as close as can be to every state's charge over swing
    return math.sqrt(span["min"] * span["max"])


def liberty_text(function):
    try:
        return Expression(function).written("!")
    except LogicError as error:
        raise LibertyError(str(error)) from None


def ns(values):
    return ", ".join(f"{value * 1e9:.6f}" for value in values)


def pf(values):
    return ", ".join(f"{value * 1e12:.6f}" for value in values)


def table(name, template, rows, indent):
    lines = [f"{indent}{name} ({template}) {{", f"{indent}  values ( \\"]
    for index, row in enumerate(rows):
        end = ", \\" if index < len(rows) - 1 else " \\"
        lines.append(f'{indent}    "{ns(row)}"{end}')
    lines += [f"{indent}  ) ;", f"{indent}}}"]
    return lines


def cell_lines(data, area):
    cell = data["cell"]
    first = data["slews"]
    lines = [f"  cell ({cell}) {{", f"    area : {area:.4f} ;",
             "    pg_pin (VDD) { pg_type : primary_power ; voltage_name : VDD ; }",
             "    pg_pin (VSS) { pg_type : primary_ground ; voltage_name : VSS ; }"]
    states = {}
    for number, (output, function) in enumerate(sorted(data["outputs"].items())):
        state = "IQ" if number == 0 else "IQB"
        states[output] = state
        lines.append(f'    ff ({state}, {state}N) {{ clocked_on : "PC" ; next_state : "{liberty_text(function)}" ; '
                     f'clear : "!PC" ; }}')
    for pin in data["inputs"]:
        lines += [f"    pin ({pin}) {{", "      direction : input ;", f"      capacitance : {capacitance(data, pin) * 1e12:.6f} ;",
                  "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;"]
        for kind, timing_type, constraint in (("setup", "setup_rising", "rise_constraint"),
                                              ("hold", "hold_rising", "fall_constraint")):
            values = constraint_table(data, pin, kind)
            lines += ["      timing () {", '        related_pin : "PC" ;', f"        timing_type : {timing_type} ;",
                      f"        {constraint} (constraint_{cell}) {{", f'          values ( "{ns(values)}" ) ;',
                      "        }", "      }"]
        lines.append("    }")
    lines += ["    pin (PC) {", "      direction : input ;", "      clock : true ;",
              f"      capacitance : {capacitance(data, 'PC') * 1e12:.6f} ;",
              "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;", "    }"]
    for output in sorted(data["outputs"]):
        lines += [f"    pin ({output}) {{", "      direction : output ;", f'      function : "{states[output]}" ;',
                  "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;"]
        for sense, timing_type in (("rise", "rising_edge"), ("fall", "falling_edge")):
            delays, transitions = arc_tables(data, output, sense)
            lines += ["      timing () {", '        related_pin : "PC" ;', f"        timing_type : {timing_type} ;"]
            lines += table(f"cell_{sense}", f"delay_{cell}", delays, "        ")
            lines += table(f"{sense}_transition", f"delay_{cell}", transitions, "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    templates = [f"  lu_table_template (delay_{cell}) {{", "    variable_1 : input_net_transition ;",
                 "    variable_2 : total_output_net_capacitance ;", f'    index_1 ("{ns(first)}") ;',
                 f'    index_2 ("{pf(data["loads"])}") ;', "  }",
                 f"  lu_table_template (constraint_{cell}) {{", "    variable_1 : related_pin_transition ;",
                 f'    index_1 ("{ns(first)}") ;', "  }"]
    return templates, lines


def write_liberty(results, lefs, output):
    datas = [load_results(path) for path in results]
    if not datas:
        raise LibertyError("no characterisation results given")
    corner = datas[0]["corner"]
    for data in datas:
        if data["corner"] != corner:
            raise LibertyError(f"{data['cell']} was characterised at {data['corner']['name']}, not {corner['name']}")
    areas = {}
    for lef in lefs:
        areas[Path(lef).stem] = cell_area(lef)
    label = corner_label(corner)
    name = f"{LIBRARY_NAME}__{label}"
    head = [
        f"/* generated by chmig liberty from the characterisation in build/char; do not edit */",
        f"library ({name}) {{",
        "  delay_model : table_lookup ;",
        '  time_unit : "1ns" ;',
        '  voltage_unit : "1V" ;',
        '  current_unit : "1mA" ;',
        '  pulling_resistance_unit : "1kohm" ;',
        '  leakage_power_unit : "1nW" ;',
        "  capacitive_load_unit (1, pf) ;",
        "  nom_process : 1 ;",
        f"  nom_voltage : {corner['vdd']:g} ;",
        f"  nom_temperature : {corner['temp']:g} ;",
        f"  operating_conditions ({label}) {{ process : 1 ; voltage : {corner['vdd']:g} ; temperature : {corner['temp']:g} ; }}",
        f"  default_operating_conditions : {label} ;",
        "  input_threshold_pct_rise : 50 ;",
        "  input_threshold_pct_fall : 50 ;",
        "  output_threshold_pct_rise : 50 ;",
        "  output_threshold_pct_fall : 50 ;",
        "  slew_lower_threshold_pct_rise : 20 ;",
        "  slew_upper_threshold_pct_rise : 80 ;",
        "  slew_lower_threshold_pct_fall : 20 ;",
        "  slew_upper_threshold_pct_fall : 80 ;",
        "  slew_derate_from_library : 1 ;",
        f"  voltage_map (VDD, {corner['vdd']:g}) ;",
        "  voltage_map (VSS, 0) ;",
    ]
    templates, cells = [], []
    for data in sorted(datas, key=lambda item: item["cell"]):
        if data["cell"] not in areas:
            raise LibertyError(f"no LEF given for {data['cell']}")
        cell_templates, lines = cell_lines(data, areas[data["cell"]])
        templates += cell_templates
        cells += lines
    text = "\n".join(head + templates + cells + ["}"]) + "\n"
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(output.name + ".part")
    temporary.write_text(text)
    os.replace(temporary, output)
    return name


def cli(argv):
    parser = argparse.ArgumentParser(prog="chmig liberty")
    parser.add_argument("results", nargs="+", help="build/char/CELL/CORNER.json of every cell at one corner")
    parser.add_argument("--lef", nargs="+", required=True, help="the cells' LEF, for the area")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    Path(args.output).unlink(missing_ok=True)
    try:
        name = write_liberty(args.results, args.lef, args.output)
    except LibertyError as error:
        print(f"chmig liberty: {error}", file=sys.stderr)
        return 1
    print(f"chmig liberty: wrote {args.output} ({name})")
    return 0

import argparse
import sys

from chmig.geometry.draw import DrawError, load_template, remove_outputs
from chmig.rules.table import RuleError, RuleTable


def run(draw, argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--template", required=True)
    parser.add_argument("--rules", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    remove_outputs(args.output)
    try:
        template = load_template(args.template)
        table = RuleTable.load(args.rules)
        if table.name != template["rule_set"]:
            raise DrawError(f"template {template['name']} draws with {template['rule_set']}, not {table.name}")
        drawing = draw(table, template)
        drawing.write(args.output)
    except (DrawError, RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0

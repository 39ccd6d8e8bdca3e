import importlib
import sys

COMMANDS = {
    "rules": ("chmig.rules.reader", "read the kit's Magic tech file into rule tables"),
    "relax": ("chmig.rules.relaxed", "build the relaxed rule table from min and the stated margins"),
    "rulesets": ("chmig.rules.rulesets", "write the datasheet table of the three rule sets"),
    "crosscheck": ("chmig.rules.crosscheck", "compare the rule tables with the kit's KLayout decks"),
    "lef": ("chmig.writers.lef", "write a LEF macro from a slice GDS"),
    "stack": ("chmig.writers.stack", "tile slices into a 4-bit stack or the abutment array, or write their netlists"),
    "retarget": ("chmig.compact.retarget", "move a slice to another template's rules and pitch"),
    "min-pitch": ("chmig.compact.pitch", "least pitch of every source slice under each rule table"),
    "pins": ("chmig.checks.pins", "find a via1 landing on the met2 grid for every signal pin"),
    "check-rules": ("chmig.checks.rules", "measure a slice against its own rule table"),
    "characterise": ("chmig.characterise.run", "measure a slice's safe ramp, or its arcs and constraints at a corner"),
    "liberty": ("chmig.characterise.liberty", "write one corner's Liberty library from the characterisation"),
    "verilog": ("chmig.characterise.verilog", "write a slice's Verilog model from the characterisation"),
    "report": ("chmig.characterise.report", "write the characterisation tables of the datasheet"),
}


def usage():
    lines = ["usage: chmig COMMAND [ARGS]", "", "commands:"]
    for name, (_, text) in COMMANDS.items():
        lines.append(f"  {name:10s} {text}")
    return "\n".join(lines)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv:
        print(usage(), file=sys.stderr)
        return 2
    if argv[0] in ("-h", "--help", "help"):
        print(usage())
        return 0
    name = argv.pop(0)
    if name not in COMMANDS:
        print(f"chmig: unknown command '{name}'\n\n{usage()}", file=sys.stderr)
        return 2
    module = importlib.import_module(COMMANDS[name][0])
    return module.cli(argv)


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# __main__.py   Command line of segnest
# ============================================================================
import argparse
import importlib
import sys

# Each module gives describe(parser) and command(arguments), which returns the exit status.
COMMANDS = {
    "render":   ("segnest.render",       "write a sized netlist from a sizes file"),
    "gmid":     ("segnest.sizing.gmid",  "sweep the gm/ID tables of the specification's corners"),
    "evaluate": ("segnest.evaluate",     "simulate the current sizes at every corner and write the report"),
    "mc":       ("segnest.montecarlo",   "offset or margins over mismatch samples, each a fresh parse of netlist"
                                         " and models"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="segnest", description="Sizing tool for three-stage amplifiers.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (module, about) in COMMANDS.items():
        commands.add_parser(name, help=about).set_defaults(module=module)

    # Parse twice, so only the chosen command's module is imported. Help waits for the second pass.
    words = sys.argv[1:] if argv is None else list(argv)
    first = [word for word in words if word not in ("-h", "--help")]
    if not first or first[0] not in COMMANDS:
        parser.parse_args(words)
    arguments, _ = parser.parse_known_args(first)
    module = importlib.import_module(arguments.module)
    module.describe(commands.choices[arguments.command])
    arguments = parser.parse_args(words)
    return module.command(arguments)


if __name__ == "__main__":
    sys.exit(main())

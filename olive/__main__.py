# ============================================================================
# olive/__main__.py  Command line of the Olive generator
# ============================================================================
import argparse
import sys
from pathlib import Path

from olive import draw, lef, rules, spec, template

CELLS = Path("cells")


def cell_specs(names):
    if names:
        return [CELLS / f"{name}.toml" for name in names]
    return sorted(CELLS.glob("*.toml"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="olive")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("gds", "lef"):
        command = commands.add_parser(name)
        command.add_argument("cells", nargs="*")
        command.add_argument("--out", default=f"build/{name}")
    commands.add_parser("template")
    args = parser.parse_args(argv)

    try:
        table = rules.load()
        row = template.load(table)
        if args.command == "gds":
            for path in cell_specs(args.cells):
                print(draw.build(path, args.out, table, row))
        elif args.command == "lef":
            for path in cell_specs(args.cells):
                print(lef.write_cell(path, "build/gds", args.out, row))
            print(lef.write_site(args.out, row))
        elif args.command == "template":
            for key, value in row.table().items():
                print(f"{key:18} {value}")
    except (rules.RuleError, spec.SpecError, draw.DrawError, lef.LefError) as error:
        print(f"olive: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

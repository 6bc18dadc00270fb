# ============================================================================
# olive/__main__.py  Command line of the Olive generator
# ============================================================================
import argparse
import os
import sys
from pathlib import Path

import datetime
import time

from olive import bias, draw, kitdrc, lef, probe, rules, spec, template

CELLS = Path("cells")


def cell_specs(names):
    if names:
        return [CELLS / f"{name}.toml" for name in names]
    return sorted(CELLS.glob("*.toml"))


def run_bias(args):
    unknown = [name for name in args.cells if name not in bias.CELLS]
    if unknown:
        raise bias.BiasError(f"no bias plan for {', '.join(unknown)}")
    start = time.time()
    study = bias.run_study(args.cells, build=args.out)
    seconds = time.time() - start
    day = datetime.date.today().isoformat()
    leakage, delay = bias.write_csv(study, args.out)
    command = " ".join(["python3 -m olive bias", *args.cells])
    note = (f"``{command}`` on {day} ({study.jobs} ngspice runs on {os.cpu_count()} workers "
            f"in {seconds:.0f} s)")
    print(bias.write_table(study, args.table, note))
    print(leakage)
    print(delay)
    print(note)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="olive")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("gds", "lef"):
        command = commands.add_parser(name)
        command.add_argument("cells", nargs="*")
        command.add_argument("--out", default=f"build/{name}")
    commands.add_parser("template")
    command = commands.add_parser("probe")
    command.add_argument("--doc", default="doc/rules.rst")
    command = commands.add_parser("bias")
    command.add_argument("cells", nargs="*", default=["olive_inv_x1", "olive_nand2_x1"])
    command.add_argument("--table", default="doc/bias_table.rst")
    command.add_argument("--out", default="build/bias")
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
        elif args.command == "probe":
            start = time.time()
            probes, found = probe.run(table, "build/probe")
            seconds = time.time() - start
            day = datetime.date.today().isoformat()
            probe.write_doc(table, found, args.doc, f"``make rules-doc`` on {day}, build and run_drc.py {seconds:.0f} s")
            misses = [row for row, (binds, at, past) in found.items() if not binds]
            for row, (binds, at, past) in found.items():
                print(f"{row:26} {'binds' if binds else 'MISS'}  at value {at}  one step past {past}")
            if misses:
                print(f"olive: rows not shown binding: {', '.join(misses)}", file=sys.stderr)
                return 1
        elif args.command == "bias":
            run_bias(args)
        elif args.command == "template":
            for key, value in row.table().items():
                print(f"{key:18} {value}")
    except (rules.RuleError, spec.SpecError, draw.DrawError, lef.LefError, probe.ProbeError,
            kitdrc.DrcError, bias.BiasError) as error:
        print(f"olive: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

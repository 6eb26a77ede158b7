"""Command line of ulpmemtest."""

import argparse
import sys
import time

from .synth.netlist import NetlistError
from .synth.recipe import RecipeError
from .synth.route import RouteError
from .synth.solvers import SolveError
from .synth.cell import SOLVERS, all_cells, synth_cell, write_stats

FAILURES = (NetlistError, RecipeError, RouteError, SolveError, ValueError)


def _synth(args):
    cells = all_cells(args.root) if args.all else args.cells
    if not cells:
        print("ulpmemtest synth: name a cell or give --all", file=sys.stderr)
        return 2
    results, failed = [], []
    for name in cells:
        started = time.process_time()
        try:
            result = synth_cell(name, args.solver, args.root, args.out)
        except FAILURES as error:
            print(f"ulpmemtest synth: {name}: {error}", file=sys.stderr, flush=True)
            failed.append(name)
            results.append({"cell": name, "solver": args.solver, "failed": str(error),
                            "cpu_s": round(time.process_time() - started, 3)})
            continue
        results.append(result)
        print(f"{name:18} {args.solver:5} {result['sites']:2} sites", flush=True)
    if args.stats:
        write_stats(results, args.stats)
    if failed:
        print(f"ulpmemtest synth: {len(failed)} of {len(cells)} cells failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ulpmemtest")
    commands = parser.add_subparsers(dest="command", required=True)
    synth = commands.add_parser("synth", help="lay out cells from cdl/ and cells/")
    synth.add_argument("cells", nargs="*")
    synth.add_argument("--all", action="store_true")
    synth.add_argument("--solver", choices=SOLVERS, default="cpsat")
    synth.add_argument("--root", default=".")
    synth.add_argument("--out", default="build")
    synth.add_argument("--stats", help="write solver counts and times as JSON")
    char = commands.add_parser("char", help="characterise every cell into Liberty, one process per corner")
    char.add_argument("--corner", action="append", required=True, help="tt, ss, ff, sf or fs, once per corner")
    char.add_argument("--cell", action="append", help="only these cells (while designing)")
    char.add_argument("--root", default=".")
    char.add_argument("--out", default="build")
    block = commands.add_parser("block", help="cover, netlist, launch check, route and simulate a block of blocks/")
    block.add_argument("name", help="a block of blocks/, or the path of a definition file")
    block.add_argument("--root", default=".")
    block.add_argument("--out", default="build")
    block.add_argument("--netlist-only", action="store_true", help="stop after the launch-edge check")
    block.add_argument("--clock-gated", action="append", default=[], metavar="INSTANCE",
                       help="a driver gated by CLK, accepted as a launch point")
    args = parser.parse_args(argv)
    if args.command == "block":
        from .block.run import main as run_block
        return run_block(args.name, args.root, args.out, args.netlist_only, args.clock_gated)
    if args.command == "char":
        from .char.run import char as run_char
        return run_char(args.corner, args.root, args.out, args.cell)
    return _synth(args)


if __name__ == "__main__":
    sys.exit(main())

import importlib
import json
import sys
import time
from pathlib import Path

from . import cover as cover_module
from . import launch, netlist


class StepError(Exception):
    pass


def _cover_record(result):
    inputs = result.block.inputs
    return {"block": result.block.name, "minterms": list(result.block.minterms),
            "groups": [[cube.text(inputs) for cube in group] for group in result.groups],
            "objectives": result.objectives, "primes": result.primes, "solves": result.solves,
            "conflicts": result.conflicts, "seconds": round(result.seconds, 3)}


def _stage(name):
    # the flow and simulation steps live in their own modules, loaded only when reached
    try:
        return importlib.import_module(f"{__package__}.{name}")
    except ModuleNotFoundError as error:
        if error.name != f"{__package__}.{name}":
            raise
        raise StepError(f"src/ulpmemtest/block/{name}.py is missing (--netlist-only stops before it)") from error


def definition_of(name):
    """The block name and its definition file, from a name in blocks/ or the path of a definition."""
    if name.endswith(".toml") or "/" in name:
        path = Path(name)
        return path.name.removesuffix(".toml"), path
    return name, Path("blocks") / f"{name}.toml"


def build(name, root=".", out="build", netlist_only=False, clock_gated=()):
    root = Path(root)
    name, definition = definition_of(name)
    out_dir = Path(out) / "block" / name

    def step(label, action):
        started = time.perf_counter()
        try:
            value, summary = action()
        except (StepError, cover_module.CoverError, launch.LaunchError, OSError) as error:
            raise StepError(f"{label}: {error}") from error
        except Exception as error:
            raise StepError(f"{label}: {type(error).__name__}: {error}") from error
        seconds = time.perf_counter() - started
        print(f"block {name}: {label:8} {seconds:7.2f} s  {summary}", flush=True)
        return value

    # COVER
    def solve():
        block = cover_module.read_block(root / definition, name)
        result = cover_module.cover(block)
        sizes = ", ".join(str(len(group)) for group in result.groups)
        return result, (f"{result.objectives['cubes']} cubes, {result.objectives['literals']} literals, "
                        f"groups of {sizes}, checked on {1 << block.width} inputs, {result.solves} solves")

    result = step("cover", solve)

    # NETLIST
    def write():
        out_dir.mkdir(parents=True, exist_ok=True)
        (out_dir / "cover.json").write_text(json.dumps(_cover_record(result), indent=1) + "\n")
        path = netlist.write(result, out_dir / f"{name}.v", definition.as_posix())
        counts = netlist.cell_counts(result)
        return path, f"{path}, {sum(counts.values())} cells"

    path = step("netlist", write)

    # LAUNCH EDGES
    def check():
        try:
            checked = launch.check(path, root, clock_gated)
        except launch.LaunchError:
            path.unlink()
            raise
        found = dict(checked.launchers)
        crossed = found.pop("static", 0)
        endpoints = ", ".join(f"{count} {kind}" for kind, count in sorted(found.items()))
        return checked, f"{checked.pins} dynamic inputs traced through {crossed} static cells to {endpoints} drivers"

    step("launch", check)
    if netlist_only:
        return 0

    # ROUTE AND SIMULATE
    def route():
        routed = _stage("flow").route(path, out_dir, root, name)
        return routed, f"{routed}"

    routed = step("route", route)

    def simulate():
        block = result.block
        outcome = _stage("simulate").truth_table(routed, list(block.minterms), out_dir, root, block.inputs,
                                                 block.output, name)
        if outcome is False:
            raise StepError("the routed netlist does not match the truth table")
        return outcome, f"{1 << result.block.width} vectors match" if outcome in (None, True) else f"{outcome}"

    step("simulate", simulate)
    return 0


def main(name, root=".", out="build", netlist_only=False, clock_gated=()):
    try:
        return build(name, root, out, netlist_only, clock_gated)
    except StepError as error:
        print(f"ulpmemtest block {name}: {error}", file=sys.stderr, flush=True)
        return 1

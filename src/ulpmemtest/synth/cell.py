"""Cell synthesis: read, place, route, draw, write GDS and LEF."""

import json
import os
import time
from pathlib import Path

from . import template
from .draw import draw_devices, draw_frame, merge_layers, new_layout, write_gds
from .lef import cell_lef, site_lef
from .netlist import read_cdl
from .place import cut_of, place
from .recipe import check_ports, load_recipe
from .route import core_nets, route, terminal_nets
from .solvers import Budget, SolveError

SOLVERS = ("cpsat", "z3")


def outputs(name, solver, out):
    out = Path(out)
    lef_dir = out / "lef" if solver == "cpsat" else out / "lef" / solver
    return out / "gds" / solver / f"{name}.gds", lef_dir / f"{name}.lef"


def all_cells(root):
    return sorted(path.stem for path in (Path(root) / "cells").glob("*.py"))


def _remove(*paths):
    for path in paths:
        if path.exists():
            path.unlink()


def place_and_route(name, subckt, recipe, solver, budget):
    """Place, route, and on a proven unroutable placement cut it and place again.

    Each cut names the fingers of a least set of nets that cannot be routed
    (route.core_nets), so it also removes every placement that leaves those
    terminals where they are. Placement is solved again from the start each
    time, to a proven optimum under all cuts so far.
    """
    cuts = []
    placing = {"checks": 0, "rlimit": 0, "cpu_s": 0.0}
    routing_stats = {"checks": 0, "work": 0, "cpu_s": 0.0, "core_checks": 0}
    while True:
        started = time.process_time()
        try:
            placement = place(name, subckt, budget, recipe.sites, cuts)
        except SolveError as error:
            if error.outcome != "infeasible" or not cuts:
                raise
            raise SolveError(name, "placement", "infeasible",
                             f"no placement is left after {len(cuts)} cuts of unroutable ones") from error
        placing["checks"] += placement.stats.checks
        placing["rlimit"] += placement.stats.work
        placing["cpu_s"] = round(placing["cpu_s"] + time.process_time() - started, 3)
        placing["slots"] = placement.slots
        width = max(template.sites_for_slots(placement.slots), recipe.sites or 0) * template.SITE_WIDTH
        started = time.process_time()
        try:
            routing = route(name, placement, recipe, width, solver, budget)
        except SolveError as error:
            if error.outcome != "infeasible":
                raise
            if len(cuts) == budget.placement_cuts:
                raise SolveError(name, "placement", "limit",
                                 f"{len(cuts)} cuts made and the placement still cannot be routed") from error
            nets = core_nets(name, placement, recipe, width, solver, budget)
            routing_stats["core_checks"] += len(terminal_nets(placement, recipe))
            cuts.append(cut_of(placement, nets))
            routing_stats["cpu_s"] = round(routing_stats["cpu_s"] + time.process_time() - started, 3)
            continue
        routing_stats["checks"] += routing.stats.checks
        routing_stats["work"] += routing.stats.work
        routing_stats["cpu_s"] = round(routing_stats["cpu_s"] + time.process_time() - started, 3)
        placing["cuts"] = len(cuts)
        return placement, routing, placing, routing_stats


def synth_cell(name, solver, root=".", out="build", budget=None):
    root = Path(root)
    budget = budget or Budget()
    gds_path, lef_path = outputs(name, solver, out)
    _remove(gds_path, lef_path)
    recipe = load_recipe(root / "cells" / f"{name}.py")
    cdl_path = root / "cdl" / f"{name}.cdl"
    subckt = read_cdl(cdl_path, name)
    check_ports(recipe, subckt)
    layout, layers = new_layout()
    cell = layout.create_cell(name)
    result = {"cell": name, "solver": solver, "devices": sum(device.mult for device in subckt.devices)}
    if recipe.kind == "logic":
        placement, routing, result["placement"], result["routing"] = place_and_route(name, subckt, recipe, solver,
                                                                                     budget)
        sites = max(template.sites_for_slots(placement.slots), recipe.sites or 0)
        draw_frame(cell, layers, routing.width)
        draw_devices(cell, layers, placement, routing)
    else:
        if subckt.devices:
            raise ValueError(f"{cdl_path}: a {recipe.kind} cell holds no devices")
        sites = recipe.sites
        draw_frame(cell, layers, sites * template.SITE_WIDTH)
    merge_layers(layout, cell)
    result["sites"] = sites
    sources = [f"cdl/{name}.cdl", f"cells/{name}.py"]
    lef_text = cell_lef(layout, cell, recipe.kind, subckt.ports, subckt.directions, sources)
    for path in (gds_path, lef_path):
        path.parent.mkdir(parents=True, exist_ok=True)
    partial_gds, partial_lef = gds_path.with_suffix(".gds.part"), lef_path.with_suffix(".lef.part")
    try:
        write_gds(layout, partial_gds)
        partial_lef.write_text(lef_text)
        os.replace(partial_gds, gds_path)
        os.replace(partial_lef, lef_path)
    finally:
        _remove(partial_gds, partial_lef)
    site_path = Path(out) / "lef" / "ulm_site.lef"
    if not site_path.exists() or site_path.read_text() != site_lef():
        site_path.write_text(site_lef())
    return result


def write_stats(results, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")

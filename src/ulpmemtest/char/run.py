"""ulpmemtest char: one ngspice session per corner, each over every cell."""

import json
import multiprocessing
import queue as queue_module
import sys
import time
from pathlib import Path

from . import cells as cell_table
from .bench import CORNERS, Bench
from .characterise import CharError
from .liberty import measure_cell, render
from .measure import MeasureError
from .ngspice import Session, SimulationError
from .specify import SpecifyError, write_models

FAILURES = (CharError, MeasureError, SimulationError, cell_table.CellError, ValueError)


def library_name(corner):
    return f"ulm_{corner.name}"


def characterise_corner(key, root, out, only=None):
    """Worker body; returns the path of the Liberty file written."""
    root, out = Path(root), Path(out)
    corner = CORNERS[key]
    grid, cells = cell_table.load(root)
    if only:
        cells = [cell for cell in cells if cell.name in only]
    session = Session()
    measured = []
    for cell in cells:
        started = time.process_time()
        bench = None
        if not cell.physical:
            bench = Bench(session, cell, corner, root / "build/extracted" / f"{cell.name}.spice")
        measured.append(measure_cell(bench, cell, grid))
        print(f"char {key}: {cell.name:16} {time.process_time() - started:6.1f} s", flush=True)
    # a run over some cells only writes beside the library, never over it
    lib = out / ("char/partial" if only else "lib") / f"{library_name(corner)}.lib"
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(render(library_name(corner), corner, grid, measured))
    figures = out / "char" / f"{corner.name}.json"
    figures.parent.mkdir(parents=True, exist_ok=True)
    figures.write_text(json.dumps(measured, indent=1))
    return str(lib)


def _worker(key, root, out, only, queue):
    try:
        queue.put((key, characterise_corner(key, root, out, only), None))
    except FAILURES as error:
        queue.put((key, None, str(error)))


def char(corners, root=".", out="build", only=None):
    unknown = [key for key in corners if key not in CORNERS]
    if unknown:
        print(f"ulpmemtest char: unknown corner {', '.join(unknown)} (known: {', '.join(CORNERS)})",
              file=sys.stderr)
        return 2
    context = multiprocessing.get_context("spawn")
    queue = context.Queue()
    workers = [context.Process(target=_worker, args=(key, root, out, only, queue)) for key in corners]
    for worker in workers:
        worker.start()
    results = {}
    while len(results) < len(workers):
        try:
            key, path, error = queue.get(timeout=5)
            results[key] = (path, error)
        except queue_module.Empty:
            # a worker that died without a word (a crash in the shared library) ends the wait
            if all(not worker.is_alive() for worker in workers) and queue.empty():
                break
    for worker in workers:
        worker.join()
    failed = False
    for key, worker in zip(corners, workers):
        path, error = results.get(key, (None, f"worker ended with code {worker.exitcode}"))
        if error or worker.exitcode != 0:
            print(f"ulpmemtest char: {key}: {error or f'worker ended with code {worker.exitcode}'}",
                  file=sys.stderr)
            failed = True
        else:
            print(f"wrote {path}")
    if failed:
        return 1
    if "tt" in corners and not only:
        typical = library_name(CORNERS["tt"])
        try:
            grid, cells = cell_table.load(root)
            names = [cell.name for cell in cells if not cell.physical and (not only or cell.name in only)]
            written = write_models(Path(out) / "lib" / f"{typical}.lib", Path(root) / "verilog",
                                   Path(out) / "verilog", names, f"lib/{typical}.lib")
        except (SpecifyError, cell_table.CellError, OSError) as error:
            print(f"ulpmemtest char: specify: {error}", file=sys.stderr)
            return 1
        print(f"wrote {len(written)} models with specify blocks in {Path(out) / 'verilog'}")
    return 0

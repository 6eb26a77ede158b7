"""ulpmemtest char: one ngspice session per corner, each over every cell."""

import json
import multiprocessing
import queue as queue_module
import sys
import time
from pathlib import Path

from . import cells as cell_table
from . import droop, energy
from .bench import CORNERS, Bench
from .characterise import CharError
from .liberty import measure_cell, render
from .measure import MeasureError
from .ngspice import Session, SimulationError
from .specify import SpecifyError, write_models

FAILURES = (CharError, MeasureError, SimulationError, cell_table.CellError, droop.DroopError,
            energy.EnergyError, ValueError)


def library_name(corner, library=""):
    """Name of the Liberty file of a library at a corner, the logic library's without a library name."""
    return f"ulm_{library}_{corner.name}" if library else f"ulm_{corner.name}"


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
    # a run over some cells only writes beside the libraries, never over them
    libraries = {}
    for cell, entry in zip(cells, measured):
        libraries.setdefault(cell.library, []).append(entry)
    written = []
    for library, entries in libraries.items():
        lib = out / ("char/partial" if only else "lib") / f"{library_name(corner, library)}.lib"
        lib.parent.mkdir(parents=True, exist_ok=True)
        lib.write_text(render(library_name(corner, library), corner, grid, entries))
        written.append(str(lib))
    figures = out / "char" / f"{corner.name}.json"
    figures.parent.mkdir(parents=True, exist_ok=True)
    figures.write_text(json.dumps(measured, indent=1))

    # ENERGY AND DROOP
    # a run over some cells leaves both out
    if not only:
        started = time.process_time()
        rows = energy.energy_table(session, key, root)
        (out / "char" / f"energy_{key}.json").write_text(json.dumps(rows, indent=1))
        print(f"char {key}: {'energy':16} {time.process_time() - started:6.1f} s", flush=True)

        started = time.process_time()
        rows = droop.droop_table(session, key, root)
        check = None
        if key == "ss":
            check = droop.integral_check(session, droop.CORNERS[key], root)
        (out / "char" / f"droop_{key}.json").write_text(json.dumps({"rows": rows, "integral": check}, indent=1))
        print(f"char {key}: {'droop':16} {time.process_time() - started:6.1f} s", flush=True)
    return ", ".join(written)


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
        try:
            grid, cells = cell_table.load(root)
            written = []
            for library in dict.fromkeys(cell.library for cell in cells if not cell.physical):
                typical = library_name(CORNERS["tt"], library)
                names = [cell.name for cell in cells if not cell.physical and cell.library == library]
                written += write_models(Path(out) / "lib" / f"{typical}.lib", Path(root) / "verilog",
                                        Path(out) / "verilog", names, f"lib/{typical}.lib")
        except (SpecifyError, cell_table.CellError, OSError) as error:
            print(f"ulpmemtest char: specify: {error}", file=sys.stderr)
            return 1
        print(f"wrote {len(written)} models with specify blocks in {Path(out) / 'verilog'}")
    if not only:
        try:
            reports = write_energy_reports(corners, Path(out)) + [write_droop_report(corners, Path(out))]
        except (OSError, ValueError, KeyError, energy.EnergyError) as error:
            print(f"ulpmemtest char: reports: {error}", file=sys.stderr)
            return 1
        print(f"wrote {', '.join(map(str, reports))}")
    return 0


def energy_report_name(key):
    # every energy run is at 1.2 V, whatever the corner's Liberty supply
    corner = energy.CORNERS[key]
    temperature = f"{corner.temp:g}".replace("-", "m")
    return f"energy_{corner.process}_1p20V_{temperature}C.md"


def write_energy_reports(corners, out):
    written = []
    for key in corners:
        rows = json.loads((out / "char" / f"energy_{key}.json").read_text())
        run = (f"The figures come from `ulpmemtest char` of {time.strftime('%Y-%m-%d')} on the netlists of "
               "`signoff extract`, ours and the kit's.")
        report = out / "reports" / energy_report_name(key)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(f"<!-- Written by ulpmemtest char from build/extracted; do not edit -->\n"
                          f"{energy.render({key: rows}, run)}")
        written.append(report)
    return written


def write_droop_report(corners, out):
    rows, checks = [], []
    for key in corners:
        found = json.loads((out / "char" / f"droop_{key}.json").read_text())
        rows += found["rows"]
        if found["integral"]:
            checks.append((droop.CORNERS[key].name, found["integral"]))
    lines = [f"<!-- Written by ulpmemtest char from build/extracted at {', '.join(droop.CORNERS[k].name for k in corners)}; "
             "do not edit -->", "# Lowest clock rate from droop", "",
             "Each dynamic node is left floating in its worst leakage state at 125 C until the next stage's output "
             "moves by 10% of VDD. The lowest clock rate of a cell is the reciprocal of twice its worst droop time. "
             "It is reported and not judged. A node that had not drooped 1 ms after its clock edge is given as a "
             "bound.", ""]
    lines += droop.render(rows).splitlines()
    for name, check in checks:
        lines += ["", f"At {name}, node {check['node']} of {check['cell']} droops in "
                  f"{check['transient'] * 1e6:.3g} us in the transient, and the integral of C dV / I(V) over a "
                  f"DC sweep of the held node gives "
                  f"{check['integral'] * 1e6:.3g} us ({(check['integral'] / check['transient'] - 1) * 100:+.1f}%). "
                  f"The leakage at the held level alone would give {check['single'] * 1e6:.3g} us."]
    report = out / "reports" / "droop.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    return report

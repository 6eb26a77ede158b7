import os
import re
import resource
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

SCRIPT = "flow/block.tcl"
STREAM = "flow/stream.py"
LIBERTY = "lib/ulm_tt_1p20V_25C.lib"
SITE_LEF = "lef/ulm_site.lef"
CELL_GDS = "build/gds/cpsat"
PLATFORM = "platforms/ihp-sg13g2"
TECH_LEF = "lef/sg13g2_tech.lef"
LAYER_MAP = "sg13g2.map"
OUTPUTS = ("final.odb", "final.def", "final.v", "final.spef", "final.gds", "flow.rpt", "drc.rpt", "congestion.rpt", "failed.odb")


class FlowError(Exception):
    pass


@dataclass
class Routed:
    odb: Path
    def_file: Path
    verilog: Path
    gds: Path
    report: Path
    drc_report: Path
    logs: tuple
    figures: dict = field(default_factory=dict)
    wall_seconds: float = 0.0
    cpu_seconds: float = 0.0

    # The routed netlist stands for the whole result where a path is expected.
    def __fspath__(self):
        return str(self.verilog)

    def __str__(self):
        figures = self.figures
        cells = figures["cells"]
        fill = "/".join(str(cells.get(f"ulm_fill{width}", 0)) for width in (1, 2, 4))
        logic = sum(count for name, count in cells.items() if name != "ulm_tap" and not name.startswith("ulm_fill"))
        return (f"{self.gds}, die {figures['die_um'][0]:g} x {figures['die_um'][1]:g} um, "
                f"utilisation {figures['utilisation']:.2f}, {logic} cells, {cells.get('ulm_tap', 0)} taps, "
                f"fill 1/2/4 {fill}, {figures['wirelength_um']['total']:g} um wire, "
                f"{figures['violations']} violations, {self.wall_seconds:.1f} s")


# REPORT
def read_report(path):
    figures = {"cells": {}, "wirelength_um": {}, "straps": []}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"report: cannot read {path} ({error.strerror})") from error
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            key = words[0]
            if key == "utilisation" and len(words) == 2:
                figures[key] = float(words[1])
            elif key in ("die_um", "core_um") and len(words) == 3:
                figures[key] = (float(words[1]), float(words[2]))
            elif key in ("rows", "violations") and len(words) == 2:
                figures[key] = int(words[1])
            elif key == "strap" and len(words) == 3:
                figures["straps"].append((words[1], float(words[2])))
            elif key == "cells" and len(words) == 3:
                figures["cells"][words[1]] = int(words[2])
            elif key == "wirelength_um" and len(words) == 3:
                figures[key][words[1]] = float(words[2])
            else:
                raise ValueError
        except (IndexError, ValueError):
            raise FlowError(f"report: {path}:{number}: cannot read '{line}'") from None
    missing = [key for key in ("utilisation", "die_um", "core_um", "rows", "violations") if key not in figures]
    if "total" not in figures["wirelength_um"]:
        missing.append("wirelength_um total")
    if not figures["cells"]:
        missing.append("cells")
    if missing:
        raise FlowError(f"report: {path} lacks {', '.join(missing)}")
    if figures["violations"] != 0:
        raise FlowError(f"report: {path} gives {figures['violations']} routing violations")
    return figures


# TOOL RUNS
def failed_step(log_text):
    """The last step the Tcl script announced, and the first error line after it."""
    steps = list(re.finditer(r"^STEP (\S+)$", log_text, re.M))
    if not steps:
        return "start", _first_error(log_text)
    return steps[-1][1], _first_error(log_text[steps[-1].start():])


def _first_error(text):
    for line in text.splitlines():
        if line.startswith(("Error:", "[ERROR")):
            return line.strip()
    return "no error line in the log"


def _run(command, log, env=None):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.perf_counter()
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return done.returncode, time.perf_counter() - started, cpu


def _inputs(netlist, root):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("setup: FLOW_HOME is not set (the ORFS flow directory)")
    platform = Path(flow_home) / PLATFORM
    cell_lefs = sorted(path for path in (root / "lef").glob("ulm_*.lef") if path.name != Path(SITE_LEF).name)
    if not cell_lefs:
        raise FlowError(f"setup: no cell LEF in {root / 'lef'}")
    needed = [netlist, root / SCRIPT, root / STREAM, root / LIBERTY, root / SITE_LEF,
              platform / TECH_LEF, platform / LAYER_MAP]
    for path in needed:
        if not path.is_file():
            raise FlowError(f"setup: {path} is missing")
    for tool in ("openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"setup: {tool} is not on PATH")
    return platform, [platform / TECH_LEF, root / SITE_LEF] + cell_lefs


def route(netlist, out_dir, root, top):
    """Place and route the module top of the netlist with OpenROAD and stream it to GDS with KLayout."""
    root = Path(root).resolve()
    netlist = Path(netlist).resolve()
    out_dir = Path(out_dir).resolve()
    platform, lefs = _inputs(netlist, root)
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        (out_dir / name).unlink(missing_ok=True)

    # OPENROAD
    log = out_dir / "openroad.log"
    env = dict(os.environ, BLOCK_ROOT=str(root), BLOCK_NETLIST=str(netlist), BLOCK_TOP=top, BLOCK_OUT=str(out_dir))
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(root / SCRIPT)]
    code, wall, cpu = _run(command, log, env)
    if code != 0:
        step, error = failed_step(log.read_text(errors="replace"))
        raise FlowError(f"openroad {step}: {error} (exit {code}, see {log})")
    for name in ("final.odb", "final.def", "final.v", "final.spef", "flow.rpt"):
        if not (out_dir / name).is_file():
            raise FlowError(f"openroad output: {out_dir / name} was not written (see {log})")
    figures = read_report(out_dir / "flow.rpt")

    # KLAYOUT
    stream_log = out_dir / "klayout.log"
    gds = out_dir / "final.gds"
    command = ["klayout", "-b", "-r", str(root / STREAM),
               "-rd", f"def_file={out_dir / 'final.def'}", "-rd", f"top={top}",
               "-rd", f"gds_dir={root / CELL_GDS}", "-rd", f"map_file={platform / LAYER_MAP}",
               "-rd", f"lef_files={' '.join(map(str, lefs))}", "-rd", f"out_file={gds}"]
    code, stream_wall, stream_cpu = _run(command, stream_log)
    if code != 0 or not gds.is_file() or gds.stat().st_size == 0:
        lines = [line.strip() for line in stream_log.read_text(errors="replace").splitlines() if line.strip()]
        said = [line for line in lines if line.startswith("stream:")]
        reason = (said or lines or [f"exit {code}, no GDS written"])[-1]
        raise FlowError(f"klayout {reason} (see {stream_log})")

    return Routed(odb=out_dir / "final.odb", def_file=out_dir / "final.def", verilog=out_dir / "final.v",
                  gds=gds, report=out_dir / "flow.rpt", drc_report=out_dir / "drc.rpt", logs=(log, stream_log),
                  figures=figures, wall_seconds=wall + stream_wall, cpu_seconds=cpu + stream_cpu)

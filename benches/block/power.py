"""Energy per cycle of a routed block by OpenSTA's report_power and by ngspice on the extracted cells."""

import json
import re
import subprocess
import sys
import tempfile
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from ulpmemtest.block import launch  # noqa: E402
from ulpmemtest.block.spef import SpefError, read_spef  # noqa: E402
from ulpmemtest.char import energy  # noqa: E402
from ulpmemtest.char.bench import CORNERS  # noqa: E402
from ulpmemtest.char.measure import MeasureError  # noqa: E402
from ulpmemtest.char.ngspice import Session, SimulationError  # noqa: E402

BLOCKS = ROOT / "build/block"
EXTRACTED = ROOT / "build/extracted"
LIBERTY = {"tt": ROOT / "lib/ulm_tt_1p20V_25C.lib"}
ACTIVITY = 0.5      # toggles of each data input per clock cycle
CYCLES = 16         # counted cycles, each input toggling in 8 of them; 32 moved the total by 0.2%
PORT_LOAD = 1e-6    # pF on the output port, none in OpenSTA either
BOUND = 0.25


class PowerError(Exception):
    pass


# NGSPICE

def block_subject(netlist, spef, extracted=EXTRACTED):
    """The routed block as an energy subject: each instance a part on its own nets, wires lumped."""
    try:
        module = launch.read_verilog(netlist)
    except launch.LaunchError as error:
        raise PowerError(str(error)) from error
    inputs = [port for port in module.ports if module.directions[port] == "input"]
    outputs = [port for port in module.ports if module.directions[port] == "output"]
    clocks = [port for port in inputs if port.upper() in ("CLK", "CLOCK")]
    if len(clocks) != 1:
        raise PowerError(f"{netlist}: no single clock port among {', '.join(inputs)}")
    parts = []
    for instance in module.instances:
        path = Path(extracted) / f"{instance.cell}.spice"
        try:
            ports = energy.subckt_ports(path, instance.cell)
        except energy.EnergyError as error:
            raise PowerError(str(error)) from error
        nets = []
        for port in ports:
            if port in launch.SUPPLIES:
                nets.append(port)
            elif port in instance.pins:
                nets.append(instance.pins[port])
            else:
                raise PowerError(f"{netlist}: {instance.name}.{port} is not connected")
        parts.append(energy.Part(instance.cell, path, nets))
    if not parts:
        raise PowerError(f"{netlist}: no instances")
    used = {net for part in parts for net in part.ports}
    wires = {net: value for net, value in read_spef(spef).items() if net in used and net not in launch.SUPPLIES}
    return energy.Subject(module.name, parts, inputs, outputs, {port: PORT_LOAD for port in outputs},
                          clock=clocks[0], wires=wires)


def spice_energy(subject, corner_key, root=ROOT):
    """Energy per cycle in fJ at activity 0.5, counted as the energy bench of char counts it."""
    settings, _ = energy.read_settings(root)
    settings = replace(settings, cycles=CYCLES)
    bench = energy.EnergyBench(Session(), subject, CORNERS[corner_key], settings)
    toggles = energy.toggle_cycles(subject.data, settings.cycles, settings.seed)
    stimulus = energy.Stimulus(settings, subject, settings.cycles, {}, toggles)
    figures = bench.run(stimulus)
    return {key: figures[key] / energy.FJ for key in ("vdd", "clock", "data")} | {
        "total": energy.total(figures) / energy.FJ, "period_ns": settings.period}


# OPENSTA

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_spef {spef}
create_clock -name clk -period {period} [get_ports {clock}]
set_propagated_clock [all_clocks]
set_input_transition {slew} [all_inputs]
set_power_activity -input -activity {activity} -duty 0.5
report_power -digits 6
"""


def parse_power(text):
    """Total power in W from the Total row of report_power."""
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", text, re.M)
    if len(rows) != 1:
        raise PowerError("report_power gave no single Total row")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0])
    except ValueError as error:
        raise PowerError(f"report_power Total row is unreadable: {rows[0]}") from error
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total):
        raise PowerError("report_power parts do not add up to its total")
    return total


def sta_energy(corner_key, netlist, spef, design, clock, period_ns, slew_ns, workdir):
    """Energy per cycle in fJ from report_power at the clock period given."""
    script = Path(workdir) / f"power_{corner_key}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=LIBERTY[corner_key], netlist=netlist, design=design, spef=spef,
                                        period=period_ns, clock=clock, slew=slew_ns, activity=ACTIVITY))
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                             capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PowerError(f"OpenSTA did not run: {error}") from error
    (Path(workdir) / f"power_{corner_key}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise PowerError(f"OpenSTA ended with code {run.returncode}")
    return parse_power(run.stdout) * period_ns * 1e-9 / energy.FJ


def within(value, reference, bound=BOUND):
    return abs(value - reference) <= bound * abs(reference)


def main(design, corner_key="tt"):
    block = BLOCKS / design
    netlist, spef, out = block / "final.v", block / "final.spef", block / "power.json"
    for needed in (netlist, spef):
        if not needed.is_file():
            raise PowerError(f"{needed} is missing; run ulpmemtest block {design} first")
    subject = block_subject(netlist, spef)
    spice = spice_energy(subject, corner_key)
    workdir = Path(tempfile.mkdtemp(prefix=f"{design}_power_"))
    sta = sta_energy(corner_key, netlist, spef, subject.name, subject.clock, spice["period_ns"],
                     energy.read_settings(ROOT)[0].data_slew, workdir)
    figures = {"corner": corner_key, "cycles": CYCLES, "activity": ACTIVITY, "spice": spice, "sta_fj": sta,
               "error": (sta - spice["total"]) / spice["total"]}
    Path(out).write_text(json.dumps(figures, indent=1) + "\n")
    print(f"{design} at {corner_key}: ngspice {spice['total']:.1f} fJ, OpenSTA {sta:.1f} fJ per cycle "
          f"({figures['error'] * 100:+.1f}%), wrote {out}")


if __name__ == "__main__":
    try:
        if not 2 <= len(sys.argv) <= 3:
            raise PowerError("name one routed block and a corner, as in power.py f10 tt")
        main(*sys.argv[1:])
    except (PowerError, SpefError, energy.EnergyError, SimulationError, MeasureError, OSError, KeyError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)

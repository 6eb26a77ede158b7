from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells as cell_table
from .bench import Corner, Wave
from .measure import MeasureError, checked, crossing
from .ngspice import SimulationError

# Droop is a 125 C figure at every process corner, each at its own supply.
CORNERS = {
    "tt": Corner("tt_1p20V_125C", "tt", 1.20, 125),
    "ss": Corner("ss_1p08V_125C", "ss", 1.08, 125),
    "ff": Corner("ff_1p32V_125C", "ff", 1.32, 125),
    "sf": Corner("sf_1p20V_125C", "sf", 1.20, 125),
    "fs": Corner("fs_1p20V_125C", "fs", 1.20, 125),
}

SHARE = 0.1            # move of the next stage's output, share of VDD
STOP = 1e-3            # after the floating edge, about four times the slowest node that droops
MAX_STEP = 5e-6
EDGE_SLEW = 0.1e-9
OPEN = 2e-9            # opening clock edge
PHASE = 3e-9           # open phase before the closing edge
MOVE = 1e-9            # input moves before or after the floating edge
SETTLE = 2e-9          # held levels are read this long after the floating edge

SWEEP_POINTS = 121
SWEEP_MARGIN = 0.05    # share of VDD beyond the droop range, wider than the ramp ends left out
RAMP = 20e-9           # forced node ramp of the capacitance run
BOUND = 0.25           # integral against transient


class DroopError(Exception):
    pass


@dataclass(frozen=True)
class Dynamic:
    name: str
    inputs: tuple
    precharge: int     # clock level before the opening edge
    holds: tuple


def dynamic_cells(root):
    """Clocked cells of cells/char.toml with their droop settings, dynamic blocks ahead of registers."""
    _, cells = cell_table.load(root)
    found = sorted((cell for cell in cells if cell.droop), key=lambda cell: not cell.dynamic)
    return {cell.name: Dynamic(cell.name, tuple(cell.data), 0 if cell.opens == "rise" else 1, cell.droop)
            for cell in found}


# NETLIST
def flat_cell(netlist, cell):
    """Device lines of a flat subcircuit, to be placed at the top level under their own node names."""
    path = Path(netlist)
    if not path.is_file():
        raise SimulationError(f"{path}: no netlist of {cell}")
    body, ports, inside = [], None, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if inside:
                raise DroopError(f"{path}:{number}: nested subcircuit, the netlist must be flat")
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = words[2:]
        elif head == ".ends" and inside:
            break
        elif inside and words and not head.startswith("*"):
            # the kit's lv devices are subcircuits, so M lines of a schematic become X lines
            body.append("X" + line if head.startswith("m") else line)
    else:
        raise DroopError(f"{path}: no complete subcircuit {cell}")
    if "VDD" not in ports or "VSS" not in ports:
        raise DroopError(f"{path}: {cell} has no VDD or VSS port")
    return body


def load(session, corner, netlist, cell, sources):
    lines = [
        f"* droop of {cell} at {corner.name}",
        f".lib {session.models}/models/cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp}",
        # leakage is picoamperes, so the current and charge tolerances sit far below the defaults
        ".options method=gear reltol=1e-4 abstol=1e-16 chgtol=1e-19",
        *flat_cell(netlist, cell),
        f"vvdd VDD 0 {corner.vdd}",
        "vvss VSS 0 0",
        *sources,
        ".end",
    ]
    session.load("\n".join(lines))


def waves(dynamic, state, vdd):
    """Clock and input waves of a state, and the time of the edge that leaves the nodes floating."""
    clock = Wave(vdd * dynamic.precharge)
    edge = OPEN
    clock.edge(edge, vdd * (1 - dynamic.precharge), EDGE_SLEW)
    if state.edges == 2:
        edge += PHASE
        clock.edge(edge, vdd * dynamic.precharge, EDGE_SLEW)

    inputs = {}
    for pin in dynamic.inputs:
        level = state.start.get(pin, 0)
        wave = Wave(vdd * level)
        for moves, time in ((state.early, edge - MOVE), (state.late, edge + MOVE)):
            if moves.get(pin, level) != level:
                level = moves[pin]
                wave.edge(time, vdd * level, EDGE_SLEW)
        inputs[pin] = wave
    return clock, inputs, edge


def sources(clock, inputs):
    lines = [f"vclk CLK 0 pwl({clock.text()})"]
    return lines + [f"v{pin.lower()} {pin} 0 pwl({wave.text()})" for pin, wave in inputs.items()]


def transient(session, stop, max_step=MAX_STEP):
    session.run(f"tran {max_step / 10:g} {stop:g} 0 {max_step:g}")
    time = session.vector("time")
    if time[-1] < stop * 0.999:
        raise SimulationError(f"run stopped at {time[-1]:.4g} s of {stop:.4g} s")
    return time


# MEASUREMENT
def waveform(time, values, stop):
    time, values = checked(time, values)
    if time[-1] < stop * 0.999:
        raise MeasureError(f"waveform ends at {time[-1]:.4g} s before its stop at {stop:.4g} s")
    return time, values


def held_level(time, values, at, level, vdd, what, tolerance=SHARE):
    value = float(np.interp(at, time, values))
    if abs(value - level * vdd) >= tolerance * vdd:
        raise MeasureError(f"{what} at {value:.3f} V, not held at {level}")
    return value


def droop_time(time, values, edge, start, vdd, stop):
    """Time from edge until values move SHARE of vdd from their level at start, and whether that is a bound.

    A waveform that never moves that far gives stop - edge, marked as a bound.
    """
    time, values = waveform(time, values, stop)
    held = float(np.interp(start, time, values))
    falling = held > vdd / 2
    level = held - SHARE * vdd if falling else held + SHARE * vdd
    later = values[time >= start]
    if not np.any(later <= level if falling else later >= level):
        return stop - edge, True
    return crossing(time, values, level, not falling, start) - edge, False


def worst(rows):
    """Shortest droop. A bound equals the stop time, which every measured time lies below."""
    if not rows:
        raise MeasureError("no droop rows to choose from")
    return min(rows, key=lambda row: (row["time"], row["beyond"]))


def lowest_rates(rows):
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["cell"]), []).append(row)
    rates = []
    for (corner, cell), group in groups.items():
        least = worst(group)
        rates.append({"corner": corner, "cell": cell, "node": least["node"], "held": least["held"],
                      "time": least["time"], "beyond": least["beyond"], "rate": 1 / (2 * least["time"])})
    return rates


def integral_time(volts, capacitance, pull, start, end):
    """Time for a node of capacitance C(V) to move from start to end, pulled by a current I(V).

    pull is taken in the sense of the move and must be positive over the whole range.
    """
    volts = np.asarray(volts, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    pull = np.asarray(pull, dtype=float)
    if not (volts.shape == capacitance.shape == pull.shape) or len(volts) < 2:
        raise MeasureError("sweep, capacitance and current differ in length or are too short")
    if not np.all(np.isfinite(capacitance)) or not np.all(np.isfinite(pull)) or np.any(np.diff(volts) <= 0):
        raise MeasureError("sweep holds a non-finite value or its voltages do not rise")
    low, high = sorted((start, end))
    if low < volts[0] or high > volts[-1]:
        raise MeasureError(f"range {low:.4g} to {high:.4g} V lies outside the sweep")

    inside = (volts > low) & (volts < high)
    grid = np.concatenate(([low], volts[inside], [high]))
    current = np.interp(grid, volts, pull)
    if np.any(current <= 0):
        raise MeasureError(f"leakage does not pull the node from {start:.4g} toward {end:.4g} V")
    return float(np.trapezoid(np.interp(grid, volts, capacitance) / current, grid))


def within(value, reference, bound=BOUND):
    return abs(value / reference - 1) <= bound


# DROOP TABLE
def droop_rows(session, corner, netlist, dynamic):
    cell = dynamic.name
    names = {hold.node for hold in dynamic.holds} | {hold.watch for hold in dynamic.holds}
    runs = {}
    rows = []
    for hold in dynamic.holds:
        found = []
        for state in hold.states:
            # two holds can share a state, which is run once
            key = repr(state)
            if key not in runs:
                clock, inputs, edge = waves(dynamic, state, corner.vdd)
                load(session, corner, netlist, cell, sources(clock, inputs))
                time = transient(session, edge + STOP)
                runs[key] = (edge, time, {name: session.vector(name.lower()) for name in names})
            edge, time, nodes = runs[key]

            # the clock edge kicks a floating node past its rail, so only its side is checked,
            # and every watched stage inverts
            where = f"{cell} {hold.node} held {hold.level}, {state.name}"
            held_level(time, nodes[hold.node], edge + SETTLE, hold.level, corner.vdd, f"{where}: {hold.node}", 0.5)
            held_level(time, nodes[hold.watch], edge + SETTLE, 1 - hold.level, corner.vdd,
                       f"{where}: {hold.watch}")
            span, beyond = droop_time(time, nodes[hold.watch], edge, edge + SETTLE, corner.vdd, edge + STOP)
            found.append({"corner": corner.name, "cell": cell, "node": hold.node, "held": hold.level,
                          "watch": hold.watch, "state": state.name, "time": span, "beyond": beyond})
        rows.append(worst(found))
    return rows


def droop_table(session, corner_key, root):
    """Worst droop of every held node of the dynamic cells at 125 C, one row per node and held level."""
    if corner_key not in CORNERS:
        raise DroopError(f"unknown corner {corner_key} (known: {', '.join(CORNERS)})")
    corner = CORNERS[corner_key]
    dynamics = dynamic_cells(root)
    netlists = {cell: Path(root) / "build/extracted" / f"{cell}.spice" for cell in dynamics}
    for cell, netlist in netlists.items():
        if not netlist.is_file():
            raise SimulationError(f"{netlist}: no netlist of {cell} (run signoff extract)")

    rows = []
    for cell, netlist in netlists.items():
        rows += droop_rows(session, corner, netlist, dynamics[cell])
    return rows


# INTEGRAL CHECK
def integral_check(session, corner, root):
    """Droop time of the checked node by transient, by the integral of C(V) dV / I(V), and by I at the held level."""
    found = [(dynamic, hold) for dynamic in dynamic_cells(root).values() for hold in dynamic.holds if hold.check]
    if not found:
        raise DroopError(f"{Path(root) / 'cells/char.toml'}: no droop node is marked for the integral check")
    dynamic, hold = found[0]
    cell, node, state = dynamic.name, hold.node, hold.states[0]
    netlist = Path(root) / "build/extracted" / f"{cell}.spice"
    vdd = corner.vdd

    # transient
    clock, inputs, edge = waves(dynamic, state, vdd)
    load(session, corner, netlist, cell, sources(clock, inputs))
    time = transient(session, edge + STOP)
    held = session.vector(node.lower())
    span, beyond = droop_time(time, session.vector(hold.watch.lower()), edge, edge + SETTLE, vdd, edge + STOP)
    if beyond:
        raise MeasureError(f"{cell} {node} did not droop within {STOP:.3g} s")
    start = float(np.interp(edge + SETTLE, time, held))
    end = float(np.interp(edge + span, time, held))

    # leakage by a DC sweep of the forced node
    low, high = sorted((start, end))
    volts = np.linspace(low - SWEEP_MARGIN * vdd, high + SWEEP_MARGIN * vdd, SWEEP_POINTS)
    step = volts[1] - volts[0]
    steady = {pin: Wave(wave.level) for pin, wave in inputs.items()}
    force = f"vforce {node} 0 dc {start:.6g} pwl(0 {volts[-1]:.6g} {RAMP:g} {volts[0]:.6g})"
    load(session, corner, netlist, cell, sources(Wave(clock.level), steady) + [force])
    session.run(f"dc vforce {volts[0]:.6g} {volts[-1] + step / 2:.6g} {step:.6g}")
    if len(session.vector("v-sweep")) != SWEEP_POINTS:
        raise SimulationError(f"dc sweep of {node} stopped short of {SWEEP_POINTS} points")
    # the branch current runs from the node into the source, so it is what the cell drives into the node
    into = session.vector("vforce#branch")

    # capacitance by a falling ramp of the same source
    session.run(f"tran {RAMP / 2000:g} {RAMP:g} 0 {RAMP / 2000:g}")
    ramp_time = session.vector("time")
    inner = (ramp_time > 0.02 * RAMP) & (ramp_time < 0.98 * RAMP)
    ramp_volts = session.vector(node.lower())[inner]
    ramp_into = session.vector("vforce#branch")[inner]
    order = np.argsort(ramp_volts)
    slope = (volts[0] - volts[-1]) / RAMP
    capacitance = (into - np.interp(volts, ramp_volts[order], ramp_into[order])) / slope

    pull = into if end > start else -into
    integral = integral_time(volts, capacitance, pull, start, end)
    single = integral_time(volts, capacitance, np.full_like(volts, np.interp(start, volts, pull)), start, end)

    # both routes start SETTLE after the floating edge, where the held level is read
    return {"cell": cell, "node": node, "transient": span, "integral": integral + SETTLE, "single": single + SETTLE,
            "start": start, "end": end,
            "capacitance": (float(np.interp(start, volts, capacitance)), float(np.interp(end, volts, capacitance))),
            "leakage": (float(np.interp(start, volts, pull)), float(np.interp(end, volts, pull)))}


# REPORT
def _time(row):
    # the inner format keeps three figures, the outer drops the trailing zeros
    text = f"{float(format(row['time'] * 1e6, '.3g')):g} us"
    return f"more than {text}" if row["beyond"] else text


def render(rows):
    lines = ["| Corner | Cell | Node | Held | Next stage | Worst input state | Droop time |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['cell']} | {row['node']} | {row['held']} | {row['watch']} "
                     f"| {row['state']} | {_time(row)} |")

    lines += ["", "| Corner | Cell | Worst node | Droop time | Lowest clock rate |",
              "| --- | --- | --- | --- | --- |"]
    for rate in lowest_rates(rows):
        frequency = f"{rate['rate'] / 1e3:.3g} kHz"
        lines.append(f"| {rate['corner']} | {rate['cell']} | {rate['node']} held {rate['held']} | {_time(rate)} "
                     f"| {'below ' + frequency if rate['beyond'] else frequency} |")
    return "\n".join(lines) + "\n"

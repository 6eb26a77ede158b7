"""Energy per cycle per bit of each cell and of its nearest kit cell, at 1.2 V and 10 MHz."""

import itertools
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cell_table
from . import functions, measure
from .bench import CORNERS, LOWER, UPPER, Wave, full_ramp
from .measure import MeasureError
from .ngspice import SimulationError

NS = 1e-9
PF = 1e-12
FJ = 1e-15

SETTINGS = {"vdd", "period", "clock_slew", "data_slew", "warmup", "held_cycles", "cycles", "seed",
            "max_step", "settle", "quiet"}
KIT_KEYS = {"outputs", "clock", "opens", "output", "next_state", "tied"}

# Each cycle starts an eighth of a period after a multiple of it, where nothing moves, so the
# data move in the middle of the low clock phase at 0.875 and of the high phase at 0.375.
MOVES = {"low": 0.875, "high": 0.375}


class EnergyError(Exception):
    pass


@dataclass(frozen=True)
class Settings:
    vdd: float
    period: float
    clock_slew: float
    data_slew: float
    warmup: int
    held_cycles: int
    cycles: int
    seed: int
    max_step: float
    settle: float
    quiet: float


@dataclass
class Part:
    """One subcircuit of a bench, with its ports in netlist order."""
    name: str
    netlist: Path
    ports: list
    tied: dict = field(default_factory=dict)


@dataclass
class Subject:
    name: str
    parts: list
    inputs: list
    outputs: list
    loads: dict
    clock: str = ""
    function: str = ""
    move: str = "low"
    beside: str = ""
    wires: dict = field(default_factory=dict)   # net to lumped capacitance in F, for blocks

    @property
    def data(self):
        return [pin for pin in self.inputs if pin != self.clock]


# SETTINGS

def _positive(path, key, value, integer=False):
    kinds = (int,) if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or value <= 0:
        raise EnergyError(f"{path}: [energy] {key} must be a positive {'whole ' if integer else ''}number")
    return value


def read_settings(root="."):
    """The [energy] section and the kit cell entries of cells/char.toml."""
    path = Path(root) / "cells/char.toml"
    try:
        raw = tomllib.loads(path.read_text()).get("energy")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise EnergyError(f"{path}: {error}") from error
    if not isinstance(raw, dict):
        raise EnergyError(f"{path}: no [energy] section")
    kits = raw.get("kit", {})
    values = {key: value for key, value in raw.items() if key != "kit"}
    if set(values) != SETTINGS:
        raise EnergyError(f"{path}: [energy] needs exactly {', '.join(sorted(SETTINGS))}")
    for key in ("warmup", "held_cycles", "cycles"):
        _positive(path, key, values[key], integer=True)
    for key in SETTINGS - {"warmup", "held_cycles", "cycles", "seed"}:
        values[key] = float(_positive(path, key, values[key]))
    if not isinstance(values["seed"], int) or isinstance(values["seed"], bool):
        raise EnergyError(f"{path}: [energy] seed must be a whole number")
    if values["cycles"] % 2:
        raise EnergyError(f"{path}: [energy] cycles must be even, for exactly half as many toggles")
    settings = Settings(**values)
    _check_timing(path, settings)
    for name, entry in kits.items():
        unknown = set(entry) - KIT_KEYS
        if unknown:
            raise EnergyError(f"{path}: kit cell {name}: unknown setting {', '.join(sorted(unknown))}")
    return settings, kits


def _check_timing(path, settings):
    # every ramp, its settle time and the quiet spans before the clock edges fit in a quarter period
    quarter = settings.period / 4
    longest = max(full_ramp(settings.clock_slew), full_ramp(settings.data_slew)) + settings.settle
    if longest >= quarter / 2:
        raise EnergyError(f"{path}: [energy] a ramp and its settle time of {longest:.4g} ns "
                          f"reach past an eighth of the period")
    if settings.quiet + full_ramp(settings.clock_slew) >= quarter:
        raise EnergyError(f"{path}: [energy] quiet span of {settings.quiet:.4g} ns runs into an edge")
    if settings.max_step >= quarter:
        raise EnergyError(f"{path}: [energy] max_step reaches a quarter of the period")


# SUBJECTS

def subckt_ports(netlist, name):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise EnergyError(f"{netlist}: no extracted netlist (run signoff extract {name})")
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]+)$", netlist.read_text(), re.M | re.I)
    if not match:
        raise EnergyError(f"{netlist}: no subcircuit {name}")
    return match.group(1).split()


def _function(entry):
    if entry.get("clock"):
        return entry.get("next_state", "")
    outputs = entry.get("outputs", {})
    return next(iter(outputs.values()), "")


def _outputs(entry):
    if entry.get("clock"):
        return [entry["output"]]
    return list(entry.get("outputs", {}))


def _move(cell):
    if cell.dynamic:
        return "low" if cell.opens == "rise" else "high"
    return "low"


def own_subject(cell, root):
    netlist = Path(root) / "build/extracted" / f"{cell.name}.spice"
    ports = subckt_ports(netlist, cell.name)
    if set(ports) != set(cell.ports):
        raise EnergyError(f"{netlist}: ports {ports} differ from the CDL's {cell.ports}")
    outputs = [cell.output] if cell.sequential else list(cell.outputs)
    missing = set(outputs) - set(cell.energy_load)
    if missing or set(cell.energy_load) - set(outputs):
        raise EnergyError(f"{cell.name}: energy_load must name exactly the outputs {', '.join(outputs)}")
    function = cell.next_state if cell.sequential else next(iter(cell.outputs.values()))
    return Subject(cell.name, [Part(cell.name, netlist, ports)], list(cell.inputs), outputs,
                   {pin: cell.energy_load[pin] for pin in outputs}, cell.clock, function, _move(cell))


def kit_subject(names, cell, own, kits, root):
    """The kit cells beside cell in one bench, outputs loaded in the order of the cell's outputs."""
    parts, inputs, outputs, clock, function = [], [], [], "", ""
    for name in names:
        if name not in kits:
            raise EnergyError(f"{cell.name}: kit cell {name} has no [energy.kit.{name}] entry")
        entry = kits[name]
        netlist = Path(root) / "build/extracted" / f"{name}.spice"
        ports = subckt_ports(netlist, name)
        tied = entry.get("tied", {})
        part_outputs = _outputs(entry)
        unknown = (set(part_outputs) | set(tied)) - set(ports)
        if unknown:
            raise EnergyError(f"{name}: {', '.join(sorted(unknown))} not among the ports {ports}")
        parts.append(Part(name, netlist, ports, dict(tied)))
        outputs += part_outputs
        inputs += [p for p in ports if p not in ("VDD", "VSS") and p not in part_outputs and p not in tied]
        clock = clock or entry.get("clock", "")
        function = function or _function(entry)
    if len(outputs) != len(own.outputs):
        raise EnergyError(f"{cell.name}: kit cells {', '.join(names)} have {len(outputs)} outputs, "
                          f"the cell {len(own.outputs)}")
    loads = {pin: own.loads[ours] for pin, ours in zip(outputs, own.outputs)}
    return Subject(" + ".join(names), parts, inputs, outputs, loads, clock, function, own.move, cell.name)


def held_inputs(subject, level):
    """Data levels that hold the output at level, with the fewest inputs at 1."""
    data = subject.data
    if not data:
        return {}
    vectors = sorted(itertools.product((0, 1), repeat=len(data)), key=lambda v: (sum(v), v[::-1]))
    for vector in vectors:
        values = dict(zip(data, vector))
        if int(functions.evaluate(subject.function, values)) == level:
            return values
    raise EnergyError(f"{subject.name}: no input vector gives an output of {level}")


def toggle_cycles(pins, cycles, seed):
    """Cycles in which each pin toggles, exactly half of them, drawn with a fixed seed."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= 0 or cycles % 2:
        raise EnergyError(f"{cycles} cycles: exactly half as many toggles needs an even positive count")
    generator = np.random.default_rng(seed)
    return {pin: sorted(int(c) for c in generator.choice(cycles, cycles // 2, replace=False)) for pin in pins}


# WAVES

class Stimulus:
    """Sources of one run and the intervals of their rising edges, in s."""

    def __init__(self, settings, subject, cycles, initial, toggles):
        self.settings = settings
        period = settings.period * NS
        self.start = settings.warmup * period + period / 8
        self.end = self.start + cycles * period
        self.stop = self.end + settings.quiet * NS
        self.cycles = cycles
        self.waves, self.rises, self.levels = {}, {}, {}
        if subject.clock:
            self._clock(subject.clock, settings.warmup + cycles + 1, period)
        for pin in subject.data:
            level = initial.get(pin, 0)
            wave, edges, levels = Wave(level * settings.vdd), [], []
            moves = set(toggles.get(pin, ()))
            for cycle in range(cycles):
                if cycle in moves:
                    level = 1 - level
                    middle = self.start + (cycle + MOVES[subject.move]) * period
                    self._edge(wave, edges, middle, level, settings.data_slew)
                levels.append(level)
            self.waves[pin], self.rises[pin], self.levels[pin] = wave, edges, levels

    def _edge(self, wave, edges, middle, level, slew):
        ramp = full_ramp(slew * NS)
        wave.edge(middle, level * self.settings.vdd, slew * NS)
        if level:
            edges.append((middle - ramp / 2, middle + ramp / 2))

    def _clock(self, pin, count, period):
        wave, edges = Wave(0.0), []
        for cycle in range(count):
            self._edge(wave, edges, (cycle + 0.25) * period, 1, self.settings.clock_slew)
            self._edge(wave, edges, (cycle + 0.75) * period, 0, self.settings.clock_slew)
        self.waves[pin], self.rises[pin] = wave, edges

    def quiet_spans(self):
        """Spans that end just before the last clock edges of the window, all inputs settled there."""
        period = self.settings.period * NS
        last = self.start - period / 8 + (self.cycles - 1) * period
        spans = []
        for edge in (0.25, 0.75):
            end = last + edge * period - full_ramp(self.settings.clock_slew * NS)
            spans.append((end - self.settings.quiet * NS, end))
        return spans


# MEASUREMENT

def rising_charge(time, current, edges, settle, start, end):
    """Charge a source delivers over its rising edges that start in [start, end), each ramp and settle time."""
    total = 0.0
    for first, last in edges:
        if start <= first < end:
            total += measure.integral(time, current, first, min(last + settle, end))
    return total


def count_rises(time, values, vdd, start, end):
    """Rises from below the lower to above the upper slew threshold within [start, end]."""
    time, values = measure.checked(time, values)
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError(f"no samples in {start:.4g} to {end:.4g} s")
    low = values[inside][0] < vdd / 2
    rises = 0
    for value in values[inside][1:]:
        if low and value >= UPPER * vdd:
            low, rises = False, rises + 1
        elif not low and value <= LOWER * vdd:
            low = True
    return rises


# BENCH

class EnergyBench:
    """The sources go into the deck of each run, because ngspice cuts an alter line of about
    a thousand characters short without a word and a clock of twenty cycles is longer."""

    def __init__(self, session, subject, corner, settings):
        self.session, self.subject, self.corner, self.settings = session, subject, corner, settings
        lines = [
            f"* energy of {subject.name} at {corner.process} {corner.temp} C",
            f".lib {session.models}/models/cornerMOSlv.lib mos_{corner.process}",
            f".temp {corner.temp}",
            ".options method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16",
        ]
        lines += [f".include {netlist}" for netlist in dict.fromkeys(part.netlist.resolve() for part in subject.parts)]
        for index, part in enumerate(subject.parts):
            nodes = [self._node(port, part.tied) for port in part.ports]
            lines.append(f"xdut{index} {' '.join(nodes)} {part.name}")
        lines.append(f"vvdd vdd 0 {settings.vdd}")
        lines += [f"cload{pin.lower()} {pin.lower()} 0 {subject.loads[pin] * PF:.6g}" for pin in subject.outputs]
        lines += [f"cwire{index} {self._node(net, {})} 0 {value:.6g}"
                  for index, (net, value) in enumerate(sorted(subject.wires.items()))]
        self.head = lines

    @staticmethod
    def _node(port, tied):
        if port == "VSS" or tied.get(port) == 0:
            return "0"
        if port == "VDD" or tied.get(port) == 1:
            return "vdd"
        return port.lower()

    def deck(self, stimulus):
        lines = list(self.head)
        for pin in self.subject.inputs:
            words = stimulus.waves[pin].text().split()
            pairs = [" ".join(words[k:k + 2]) for k in range(0, len(words), 2)]
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(")
            lines += ["+ " + "  ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
            lines.append("+ )")
        lines.append(".end")
        return "\n".join(lines)

    def run(self, stimulus, max_step=None):
        self.session.load(self.deck(stimulus))
        step = (max_step or self.settings.max_step) * NS
        end_ps = math.ceil(stimulus.stop / 10e-12) * 10
        self.session.run(f"tran 10p {end_ps}p 0 {step:g}")
        return self._measure(stimulus)

    def _check_sources(self, time, nodes, stimulus):
        for pin in self.subject.inputs:
            for moment, level in stimulus.waves[pin].points:
                if moment <= time[-1] and abs(np.interp(moment, time, nodes[pin]) - level) > 0.01 * self.settings.vdd:
                    raise SimulationError(f"{self.subject.name}: source {pin} is off its wave at {moment:.4g} s")

    def _measure(self, stimulus):
        session, subject, vdd = self.session, self.subject, self.settings.vdd
        time = session.vector("time")
        if time[-1] < stimulus.stop * 0.999:
            raise SimulationError(f"{subject.name}: run stopped at {time[-1]:.4g} s of {stimulus.stop:.4g} s")
        supply = -session.vector("vvdd#branch")
        start, end = stimulus.start, stimulus.end
        settle = self.settings.settle * NS
        sources = {pin: -session.vector(f"v{pin.lower()}#branch") for pin in subject.inputs}
        nodes = {pin: session.vector(pin.lower()) for pin in subject.inputs + subject.outputs}
        self._check_sources(time, nodes, stimulus)
        charges = {pin: rising_charge(time, sources[pin], stimulus.rises[pin], settle, start, end)
                   for pin in subject.inputs}
        static = []
        for first, last in stimulus.quiet_spans():
            power = vdd * measure.mean(time, supply, first, last)
            power += sum(measure.mean(time, nodes[pin] * sources[pin], first, last) for pin in subject.inputs)
            static.append(power)
        cycles = stimulus.cycles
        return {
            "vdd": vdd * measure.integral(time, supply, start, end) / cycles,
            "clock": vdd * charges[subject.clock] / cycles if subject.clock else 0.0,
            "data": vdd * sum(charges[pin] for pin in subject.data) / cycles,
            "leakage": float(np.mean(static)) * self.settings.period * NS,
            "rises": sum(count_rises(time, nodes[pin], vdd, start, end) for pin in subject.outputs),
        }


def total(figures):
    return figures["vdd"] + figures["clock"] + figures["data"]


def measure_subject(bench, settings, max_step=None):
    """Row of one bench: activity 0 with the output held at 0 and at 1, and activity 0.5."""
    subject = bench.subject
    held = {}
    for level in (0, 1):
        if not subject.data and level:
            held[level] = held[0]
            continue
        stimulus = Stimulus(settings, subject, settings.held_cycles, held_inputs(subject, level), {})
        held[level] = bench.run(stimulus, max_step)
    toggles = toggle_cycles(subject.data, settings.cycles, settings.seed)
    stimulus = Stimulus(settings, subject, settings.cycles, {}, toggles)
    active = bench.run(stimulus, max_step)
    return {
        "cell": subject.name,
        "beside": subject.beside,
        "held_0": total(held[0]) / FJ,
        "held_1": total(held[1]) / FJ,
        "held_rises": [held[0]["rises"], held[1]["rises"]],
        "active": total(active) / FJ,
        "vdd": active["vdd"] / FJ,
        "clock": active["clock"] / FJ,
        "data": active["data"] / FJ,
        "leakage": (held[0]["leakage"] + held[1]["leakage"]) / 2 / FJ,
        "rises": active["rises"],
        "cycles": settings.cycles,
        "held_cycles": settings.held_cycles,
        "supply": settings.vdd,
        "period": settings.period,
        "levels": stimulus.levels,
    }


def energy_table(session, corner_key, root=".", only=None, log=None):
    """Rows of every cell with an energy load, each followed by its kit cell, energies in fJ per cycle."""
    if corner_key not in CORNERS:
        raise EnergyError(f"unknown corner {corner_key}")
    corner = CORNERS[corner_key]
    settings, kits = read_settings(root)
    _, cells = cell_table.load(root)
    rows = []
    for cell in cells:
        if not cell.energy_load or (only and cell.name not in only):
            continue
        own = own_subject(cell, root)
        subjects = [own]
        if cell.kit:
            subjects.append(kit_subject(cell.kit, cell, own, kits, root))
        for subject in subjects:
            bench = EnergyBench(session, subject, corner, settings)
            row = measure_subject(bench, settings)
            row["corner"] = corner_key
            rows.append(row)
            if log:
                log(f"energy {corner_key}: {subject.name:32} {row['active']:8.3f} fJ")
    if not rows:
        raise EnergyError("no cell has an energy_load")
    return rows


# REPORT

COLUMNS = ("Cell", "Activity 0, output 0 (fJ)", "Activity 0, output 1 (fJ)", "Activity 0.5 (fJ)", "VDD share (fJ)",
           "Clock share (fJ)", "Data share (fJ)", "Leakage (fJ)", "Output rises", "Ours / kit")


def _figure(value):
    return "0" if value == 0 else f"{value:.3g}"


def render(tables, run):
    """Text of reports/energy_CORNER.md from {corner key: rows}, one table per corner given."""
    if not tables:
        raise EnergyError("no corner to report")
    settings_line = None
    lines = ["# Energy per cycle", ""]
    for key, rows in tables.items():
        if not rows:
            raise EnergyError(f"{key}: no rows")
        corner = CORNERS[key]
        if settings_line is None:
            first = rows[0]
            settings_line = (f"Each figure is the energy per cycle per bit at {first['supply']:g} V and a clock period "
                             f"of {first['period']:g} ns, from VDD and from each "
                             f"input source while it rises. Activity 0 runs {first['held_cycles']} cycles with the "
                             f"inputs held, activity 0.5 runs {first['cycles']} cycles in which each data input "
                             f"toggles exactly {first['cycles'] // 2} times, and the shares are those of activity "
                             f"0.5. Leakage is the static power just before the clock edges of the held runs, times "
                             f"the period. Each kit cell carries the load of the cell above it. {run}")
            lines += [settings_line, ""]
        lines += [f"## mos_{corner.process} at {corner.temp} C", "",
                  "| " + " | ".join(COLUMNS) + " |", "| " + " | ".join("---" for _ in COLUMNS) + " |"]
        ours = {row["cell"]: row for row in rows if not row["beside"]}
        kits = {row["beside"]: row for row in rows if row["beside"]}
        for row in rows:
            ratio = ""
            if row["cell"] in kits:
                kit = kits[row["cell"]]
                ratio = f"{row['active'] / kit['active']:.2f}" if kit["active"] > 0 else "no kit energy"
            cells = [row["cell"]] + [_figure(row[key]) for key in ("held_0", "held_1", "active", "vdd", "clock",
                                                                     "data", "leakage")]
            cells += [str(row["rises"]), ratio]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
        ratios = [(ours[row["beside"]]["active"] / row["active"], row["beside"]) for row in rows
                  if row["beside"] in ours and row["active"] > 0]
        if ratios:
            ratio_line = (f"The ratio ours / kit runs from {min(ratios)[0]:.2f} ({min(ratios)[1]}) to "
                          f"{max(ratios)[0]:.2f} ({max(ratios)[1]}).")
            lines += [ratio_line, ""]
    return "\n".join(lines)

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
from .characterise import picowatts, rails
from .measure import MeasureError
from .ngspice import SimulationError

NS = 1e-9
PF = 1e-12
FJ = 1e-15

SETTINGS = {"vdd", "period", "clock_slew", "data_slew", "warmup", "held_cycles", "cycles", "seed",
            "max_step", "settle", "quiet"}
KIT_KEYS = {"outputs", "clock", "opens", "output", "next_state", "tied", "wired"}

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
    wired: dict = field(default_factory=dict)   # input port to the net of another part's output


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
    held: list = field(default_factory=list)    # inner nodes of the first part that hold its state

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
        wired = entry.get("wired", {})
        if not isinstance(wired, dict) or any(
                not isinstance(source, str) or len(source.split(".")) != 2 or not all(source.split("."))
                for source in wired.values()):
            raise EnergyError(f"{path}: kit cell {name}: wired must map input ports to PART.OUTPUT")
    return settings, kits


def _check_timing(path, settings):
    # every ramp, its settle time and the quiet tail of each run fit in a quarter period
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


def inner_nets(netlist, name):
    """Nets of a subcircuit that are not its ports, from its transistor, capacitor and resistor lines."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]+)\n(.*?)^\s*\.ends", text, re.M | re.I | re.S)
    if not match:
        raise EnergyError(f"{netlist}: no subcircuit {name}")
    ports = set(match.group(1).split())
    nets = set()
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "X":
            named = [k for k, word in enumerate(words) if "=" in word]
            nets.update(words[1:(named[0] if named else len(words)) - 1])
        elif kind in "CR":
            nets.update(words[1:3])
        else:
            raise EnergyError(f"{netlist}: {name}: no net reading for the line '{line.strip()}'")
    return sorted(nets - ports)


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
    # the bench reads a three-state output, so its enable is tied on
    tied = {cell.enable: 1} if cell.enable else {}
    inputs = [pin for pin in cell.inputs if pin not in tied]
    return Subject(cell.name, [Part(cell.name, netlist, ports, tied)], inputs, outputs,
                   {pin: cell.energy_load[pin] for pin in outputs}, cell.clock, function, _move(cell),
                   held=list(cell.held))


def kit_subject(names, cell, own, kits, root):
    """The kit cells beside cell in one bench, outputs loaded in the order of the cell's outputs.

    An output that a later part is wired to is a net inside the bench, loaded by that input only."""
    parts, inputs, outputs, clock, function = [], [], [], "", ""
    driven = set()
    for name in names:
        if name not in kits:
            raise EnergyError(f"{cell.name}: kit cell {name} has no [energy.kit.{name}] entry")
        entry = kits[name]
        netlist = Path(root) / "build/extracted" / f"{name}.spice"
        ports = subckt_ports(netlist, name)
        tied = entry.get("tied", {})
        wired = entry.get("wired", {})
        part_outputs = _outputs(entry)
        unknown = (set(part_outputs) | set(tied) | set(wired)) - set(ports)
        if unknown:
            raise EnergyError(f"{name}: {', '.join(sorted(unknown))} not among the ports {ports}")
        nets = {}
        for port, source in wired.items():
            if port in tied or port in part_outputs:
                raise EnergyError(f"{name}: wired port {port} is tied or an output, not an input")
            part, pin = source.split(".")
            if (part, pin) not in driven:
                raise EnergyError(f"{name}: wired {port} = {source}, which is no output of a kit cell "
                                  f"before it in {', '.join(names)}")
            nets[port] = pin
            if pin in outputs:
                outputs.remove(pin)
        parts.append(Part(name, netlist, ports, dict(tied), nets))
        driven |= {(name, pin) for pin in part_outputs}
        outputs += part_outputs
        inputs += [p for p in ports if p not in ("VDD", "VSS") and p not in part_outputs and p not in tied
                   and p not in wired]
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
        self.clock = subject.clock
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

    def state_times(self):
        """Moment of each held state by its clock level, just before the last clock edges of the window."""
        period = self.settings.period * NS
        last = self.start - period / 8 + (self.cycles - 1) * period
        ramp = full_ramp(self.settings.clock_slew * NS)
        times = {level: last + edge * period - ramp for level, edge in ((0, 0.25), (1, 0.75))}
        return times if self.clock else {None: times[1]}

    def edge_windows(self):
        """Windows after the rising and after the falling clock edge of each counted cycle, each
        from the start of its edge to the start of the next, as char's clock_power sets them."""
        period = self.settings.period * NS
        ramp = full_ramp(self.settings.clock_slew * NS)
        windows = {"rise": [], "fall": []}
        for cycle in range(self.cycles):
            rise = self.start + (cycle + 0.125) * period - ramp / 2
            windows["rise"].append((rise, rise + period / 2))
            windows["fall"].append((rise - period / 2, rise))
        return windows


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
        self.models = [
            f"* energy of {subject.name} at {corner.process} {corner.temp} C",
            f".lib {session.models}/models/cornerMOSlv.lib mos_{corner.process}",
            f".temp {corner.temp}",
            ".options method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16",
        ]
        self.models += [f".include {netlist}"
                        for netlist in dict.fromkeys(part.netlist.resolve() for part in subject.parts)]
        self.head = self.models + self.circuit()

    def circuit(self, copy=""):
        """Instances, supply and loads, each node and element name led by copy."""
        subject = self.subject
        lines = []
        for index, part in enumerate(subject.parts):
            nodes = [self._node(part.wired.get(port, port), part.tied, copy) for port in part.ports]
            lines.append(f"x{copy}dut{index} {' '.join(nodes)} {part.name}")
        lines.append(f"v{copy}vdd {copy}vdd 0 {self.settings.vdd}")
        lines += [f"c{copy}load{pin.lower()} {copy}{pin.lower()} 0 {subject.loads[pin] * PF:.6g}"
                  for pin in subject.outputs]
        lines += [f"c{copy}wire{index} {self._node(net, {}, copy)} 0 {value:.6g}"
                  for index, (net, value) in enumerate(sorted(subject.wires.items()))]
        return lines

    @staticmethod
    def _node(port, tied, copy=""):
        if port == "VSS" or tied.get(port) == 0:
            return "0"
        if port == "VDD" or tied.get(port) == 1:
            return f"{copy}vdd"
        return f"{copy}{port.lower()}"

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

        # VDD energy after each clock edge
        edges = {}
        if subject.clock:
            for edge, windows in stimulus.edge_windows().items():
                drawn = [measure.integral(time, supply, first, last) for first, last in windows]
                edges[edge] = vdd * float(np.mean(drawn))

        cycles = stimulus.cycles
        return {
            "vdd": vdd * measure.integral(time, supply, start, end) / cycles,
            "clock": vdd * charges[subject.clock] / cycles if subject.clock else 0.0,
            "data": vdd * sum(charges[pin] for pin in subject.data) / cycles,
            "edges": edges,
            "rises": sum(count_rises(time, nodes[pin], vdd, start, end) for pin in subject.outputs),
        }

    def held_states(self, stimulus):
        """Held nodes, outputs and every other inner net of the last run by clock level, read just
        before the last clock edges."""
        time = self.session.vector("time")
        nets = [f"dut{index}.{net.lower()}" for index, part in enumerate(self.subject.parts)
                for net in inner_nets(part.netlist, part.name)]
        states = {}
        for clock, moment in stimulus.state_times().items():
            def volts(vector):
                return float(np.interp(moment, time, self.session.vector(vector)))
            states[clock] = {
                "held": {node: volts(f"xdut0.{node.lower()}") for node in self.subject.held},
                "outputs": {pin: int(volts(pin.lower()) > self.settings.vdd / 2) for pin in self.subject.outputs},
                "nets": {net: volts(f"x{net}") for net in nets},
            }
        return states

    def static_powers(self, states):
        """Power in W of every source and the level of each output at the operating point of each
        state, given as input levels, held nodes pinned to their volts and the volts of every
        other inner net. The states are copies of the circuit in one deck, because each deck
        that ngspice loads makes the next load slower.

        Every other inner net starts the operating point from its volts (a nodeset), so that a
        static latch keeps the state of the run, where ngspice alone solved the kit flip-flop to
        the other output.
        """
        vdd = self.settings.vdd
        lines = list(self.models)
        for index, (levels, forced, start) in enumerate(states):
            copy = f"s{index}_"
            lines += self.circuit(copy)
            lines += [f"v{copy}{pin.lower()} {copy}{pin.lower()} 0 {vdd * levels.get(pin, 0):g}"
                      for pin in self.subject.inputs]
            lines += [f"v{copy}force_{node.lower()} x{copy}dut0.{node.lower()} 0 {volts:g}"
                      for node, volts in forced.items()]
            pinned = {f"dut0.{node.lower()}" for node in forced}
            lines += [f".nodeset v(x{copy}{net})={volts:.6g}" for net, volts in start.items() if net not in pinned]
        self.session.load("\n".join(lines + [".end"]))
        self.session.run("op")

        def value(vector):
            return float(self.session.vector(vector)[0])

        results = []
        for index, (levels, forced, _) in enumerate(states):
            copy = f"s{index}_"
            power = -vdd * value(f"v{copy}vdd#branch")
            for pin in self.subject.inputs:
                power -= vdd * levels.get(pin, 0) * value(f"v{copy}{pin.lower()}#branch")
            for node, volts in forced.items():
                power -= volts * value(f"v{copy}force_{node.lower()}#branch")
            outputs = {pin: int(value(f"{copy}{pin.lower()}") > vdd / 2) for pin in self.subject.outputs}
            results.append((power, outputs))
        return results


def total(figures):
    return figures["vdd"] + figures["clock"] + figures["data"]


def held_static(bench, runs):
    """Static power of each state of the held runs, its held nodes pinned to the rails they hold there.
    Each run is given as its output level, its input levels and its states by clock level."""
    subject = bench.subject
    names, cases, outputs = [], [], []
    for level, inputs, states in runs:
        for clock, state in states.items():
            name = f"{subject.name}: output {level}" + ("" if clock is None else f", {subject.clock} {clock}")
            forced = rails(name, state["held"], bench.settings.vdd)
            levels = dict(inputs) if clock is None else {**inputs, subject.clock: clock}
            names.append((name, level, clock, forced))
            cases.append((levels, forced, state["nets"]))
            outputs.append(state["outputs"])
    results = bench.static_powers(cases)
    if len(results) != len(cases):
        raise EnergyError(f"{subject.name}: {len(results)} operating points for {len(cases)} held states")

    entries = []
    for (name, level, clock, forced), expected, (power, found) in zip(names, outputs, results):
        if found != expected:
            raise EnergyError(f"{name}: outputs {found} at the operating point, {expected} in the run")
        entries.append({"output": level, "clock": clock, "power": picowatts(name, power), "pinned": forced})
    return entries


def edge_energy(figures, entries, settings):
    """Internal energy in fJ after each clock edge of a held run, less the static power of the state
    that ends its window."""
    static = {entry["clock"]: entry["power"] * 1e-12 for entry in entries}
    window = settings.period * NS / 2
    return {"rise": (figures["edges"]["rise"] - static[1] * window) / FJ,
            "fall": (figures["edges"]["fall"] - static[0] * window) / FJ}


def measure_subject(bench, settings, max_step=None):
    """Row of one bench: activity 0 with the output held at 0 and at 1, and activity 0.5."""
    subject = bench.subject
    held, runs = {}, []
    for level in (0, 1):
        if not subject.data and level:
            held[level] = held[0]
            continue
        inputs = held_inputs(subject, level)
        stimulus = Stimulus(settings, subject, settings.held_cycles, inputs, {})
        held[level] = bench.run(stimulus, max_step)
        runs.append((level, inputs, bench.held_states(stimulus)))
    states = held_static(bench, runs)
    edges = {}
    if subject.clock:
        for level in (0, 1):
            entries = [entry for entry in states if entry["output"] == level] or states   # no data inputs
            edges[f"held_{level}"] = edge_energy(held[level], entries, settings)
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
        "leakage": float(np.mean([entry["power"] for entry in states])) * 1e-12 * settings.period * NS / FJ,
        "leakage_states": states,
        "edges": edges,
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
                             f"0.5. Leakage is the mean static power of the held states, each held inner node "
                             f"pinned to its rail, times the period. Each kit cell carries the load of the cell "
                             f"above it. {run}")
            lines += [settings_line, ""]
        lines += [f"## mos_{corner.process} at {corner.temp} C", "",
                  "| " + " | ".join(COLUMNS) + " |", "| " + " | ".join("---" for _ in COLUMNS) + " |"]
        ours = {row["cell"]: row for row in rows if not row["beside"]}
        kits = {row["beside"]: row for row in rows if row["beside"]}
        for row in rows:
            if not row["leakage"] >= 0:
                raise EnergyError(f"{key}: {row['cell']}: leakage reads {row['leakage']} fJ")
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

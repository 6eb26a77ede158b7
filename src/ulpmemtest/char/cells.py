"""What char must measure on each cell, from cells/char.toml, the CDL and the LEF."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..synth.netlist import NetlistError, read_cdl
from . import functions
from .specify import LOAD


class CellError(Exception):
    pass


@dataclass
class Grid:
    slew: list
    load: list
    clock_slew: list
    constraint_slew: list
    constraint_data_slew: list
    clock_max_transition: float
    data_max_transition: float


@dataclass(frozen=True)
class State:
    name: str
    edges: int         # clock edges from the precharge level, 1 stops in the open phase
    start: dict
    early: dict = field(default_factory=dict)   # moves made just before the floating edge
    late: dict = field(default_factory=dict)    # moves made just after it


@dataclass(frozen=True)
class Hold:
    node: str
    level: int
    watch: str         # output of the stage that the node drives
    states: tuple
    check: bool = False


@dataclass
class Cell:
    name: str
    ports: list
    area: float
    inputs: list = field(default_factory=list)
    outputs: dict = field(default_factory=dict)
    clock: str = ""
    opens: str = ""
    output: str = ""
    next_state: str = ""
    dynamic: bool = False
    physical: bool = False
    load: list = field(default_factory=list)
    energy_load: dict = field(default_factory=dict)
    kit: list = field(default_factory=list)
    held: list = field(default_factory=list)   # inner nodes that hold the state
    droop: tuple = ()                           # held levels of those nodes and their leakage states
    library: str = ""                           # "" for the logic library, or a name of LIBRARIES
    latch: bool = False                         # transparent while the clock is at its open level
    enable: str = ""                            # input that drives the three-state output while 1
    drivers: dict = field(default_factory=dict)  # gate net of the output's pull-up (1) and pull-down (0)
    clock_level: float = 0.0                    # ns, flip-flop hold run clock levels; 0 is the settle time

    @property
    def sequential(self):
        return bool(self.clock)

    @property
    def constant(self):
        """Every output is a constant, as on a tie cell."""
        return bool(self.outputs) and all(not functions.pins(f) for f in self.outputs.values())

    @property
    def data(self):
        return [pin for pin in self.inputs if pin not in (self.clock, self.enable)]


KEYS = {"outputs", "clock", "opens", "output", "next_state", "dynamic", "physical", "load", "energy_load", "kit",
        "held", "droop", "library", "latch", "enable", "clock_level"}
LIBRARIES = ("mem",)
GRID_KEYS = {"slew", "load", "clock_slew", "constraint_slew", "constraint_data_slew", "clock_max_transition",
             "data_max_transition"}
DROOP_KEYS = {"watch", "check", "held_1", "held_0"}
STATE_KEYS = {"name", "edges", "start", "early", "late"}


def _area(lef):
    if not lef.is_file():
        raise CellError(f"{lef}: no LEF, so no area")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef.read_text(), re.M)
    if not match:
        raise CellError(f"{lef}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def _ascending(name, values):
    if not isinstance(values, list) or not values or any(not isinstance(v, (int, float)) or v <= 0
                                                         for v in values):
        raise CellError(f"grid {name} must be a list of positive numbers")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise CellError(f"grid {name} must ascend")
    return [float(v) for v in values]


def _load_grid(name, values):
    # the specify blocks carry the delays at this load, so every grid holds it
    values = _ascending(name, values)
    if LOAD not in values:
        raise CellError(f"grid {name} must hold {LOAD} pF, the point of the Verilog specify delays")
    return values


def load(root="."):
    root = Path(root)
    path = root / "cells/char.toml"
    try:
        settings = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{path}: {error}") from error

    raw = settings.get("grid", {})
    if set(raw) != GRID_KEYS:
        raise CellError(f"{path}: [grid] needs exactly {', '.join(sorted(GRID_KEYS))}")
    grid = Grid(**{key: _ascending(key, raw[key]) if isinstance(raw[key], list) else float(raw[key])
                   for key in raw})
    grid.load = _load_grid("load", grid.load)
    if (max(grid.clock_slew[-1], grid.constraint_slew[-1]) > grid.clock_max_transition
            or max(grid.slew[-1], grid.constraint_data_slew[-1]) > grid.data_max_transition):
        raise CellError(f"{path}: a slew grid runs past its max_transition")

    cells = []
    for name, entry in settings.get("cell", {}).items():
        unknown = set(entry) - KEYS
        if unknown:
            raise CellError(f"{path}: {name}: unknown setting {', '.join(sorted(unknown))}")
        if "load" in entry:
            try:
                entry = dict(entry, load=_load_grid("load", entry["load"]))
            except CellError as error:
                raise CellError(f"{path}: {name}: {error}") from error
        try:
            subckt = read_cdl(root / f"cdl/{name}.cdl", name)
        except NetlistError as error:
            raise CellError(str(error)) from error
        ports = list(subckt.ports)
        cell = Cell(name=name, ports=ports, area=_area(root / f"lef/{name}.lef"),
                    inputs=[p for p in ports if p not in ("VDD", "VSS") and p not in _outputs(entry)],
                    **{key: value for key, value in entry.items() if key != "droop"})
        try:
            _check(cell, path)
        except functions.FunctionError as error:
            raise CellError(f"{path}: {name}: {error}") from error
        cell.droop = _droop(cell, subckt, entry.get("droop", {}), f"{path}: {name}")
        if cell.enable:
            cell.drivers = _drivers(cell, subckt, f"{path}: {name}")
        cells.append(cell)
    if not cells:
        raise CellError(f"{path}: no cells")

    checked = [f"{cell.name} {hold.node}" for cell in cells for hold in cell.droop if hold.check]
    if len(checked) > 1:
        raise CellError(f"{path}: droop check is set on {' and '.join(checked)}, the integral check takes one node")
    return grid, cells


def _outputs(entry):
    if "outputs" in entry:
        return set(entry["outputs"])
    if "output" in entry:
        return {entry["output"]}
    return set()


def _check(cell, path):
    where = f"{path}: {cell.name}"
    if cell.library != "" and cell.library not in LIBRARIES:
        raise CellError(f"{where}: library must be one of {', '.join(LIBRARIES)}, or left out for the logic library")
    if not isinstance(cell.latch, bool):
        raise CellError(f"{where}: latch must be true or false")
    if cell.latch and not cell.clock:
        raise CellError(f"{where}: a latch needs clock, the pin that makes it transparent")
    if cell.latch and cell.dynamic:
        raise CellError(f"{where}: a latch is static, so it cannot be dynamic")
    if cell.enable:
        if not isinstance(cell.enable, str) or cell.enable not in cell.inputs:
            raise CellError(f"{where}: enable {cell.enable} is not an input")
        if not cell.latch:
            raise CellError(f"{where}: a three-state output is handled on latches only")
        if cell.enable == cell.clock:
            raise CellError(f"{where}: enable and clock are both {cell.clock}")
    if cell.clock_level:
        if isinstance(cell.clock_level, bool) or not isinstance(cell.clock_level, (int, float)) or cell.clock_level < 0:
            raise CellError(f"{where}: clock_level must be a time of zero or more in ns")
        if not cell.sequential or cell.dynamic or cell.latch:
            raise CellError(f"{where}: clock_level is for flip-flops only")
    if cell.physical:
        if cell.inputs or cell.outputs or cell.clock:
            raise CellError(f"{where}: a physical cell has only VDD and VSS")
        if cell.load:
            raise CellError(f"{where}: a physical cell has no load grid")
        if cell.energy_load or cell.kit:
            raise CellError(f"{where}: a physical cell has no energy bench")
        return
    if not isinstance(cell.energy_load, dict) or any(
            isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0
            for value in cell.energy_load.values()):
        raise CellError(f"{where}: energy_load must map pins to loads of zero or more")
    if not isinstance(cell.kit, list) or any(not isinstance(name, str) for name in cell.kit):
        raise CellError(f"{where}: kit must be a list of kit cell names")
    if cell.sequential:
        if cell.opens not in ("rise", "fall") or not cell.output or not cell.next_state:
            raise CellError(f"{where}: a register needs opens (rise or fall), output and next_state")
        if cell.clock not in cell.inputs:
            raise CellError(f"{where}: clock {cell.clock} is not an input")
        used = functions.pins(cell.next_state)
        if set(used) != set(cell.data):
            raise CellError(f"{where}: next_state uses {used}, the data pins are {cell.data}")
        if cell.load:
            raise CellError(f"{where}: a load grid of its own is for combinational cells only")
        if (not isinstance(cell.held, list) or not cell.held
                or any(not isinstance(node, str) or not node.isidentifier() for node in cell.held)):
            raise CellError(f"{where}: a register needs held, the names of its inner state nodes")
        return
    if cell.held:
        raise CellError(f"{where}: held is for registers only")
    if not cell.outputs:
        raise CellError(f"{where}: no outputs, clock or physical setting")
    for pin, function in cell.outputs.items():
        if pin not in cell.ports:
            raise CellError(f"{where}: output {pin} is not a port")
        used = functions.pins(function)
        extra = set(used) - set(cell.inputs)
        if extra:
            raise CellError(f"{where}: {pin} = {function} uses {', '.join(sorted(extra))}, not an input")
        # a constant output has no arc, so an input beside it would go unmeasured
        if not used and cell.inputs:
            raise CellError(f"{where}: constant output {pin} = {function} beside inputs "
                            f"{', '.join(cell.inputs)}, which no arc would measure")
    if cell.constant and cell.load:
        raise CellError(f"{where}: a tie cell has no timing, so no load grid")


def _drivers(cell, subckt, where):
    """Gate net of the one pull-up and the one pull-down transistor on a three-state output."""
    gates = {"p": set(), "n": set()}
    for device in subckt.devices:
        if cell.output in (device.drain, device.source):
            gates[device.kind].add(device.gate)
    if any(len(found) != 1 for found in gates.values()):
        raise CellError(f"{where}: a three-state output needs one pull-up and one pull-down gate, "
                        f"{cell.output} has {', '.join(sorted(gates['p'])) or 'none'} and "
                        f"{', '.join(sorted(gates['n'])) or 'none'}")
    return {1: gates["p"].pop(), 0: gates["n"].pop()}


# DROOP
def _droop(cell, subckt, table, where):
    if not isinstance(table, dict):
        raise CellError(f"{where}: droop must hold one table per held node")
    if table and not cell.sequential:
        raise CellError(f"{where}: droop is for clocked cells only")
    if table and cell.latch:
        raise CellError(f"{where}: droop is for dynamic nodes, and a latch holds its state statically")
    for node in table:
        if node not in cell.held:
            raise CellError(f"{where}: droop.{node}: {node} is not a held node ({', '.join(cell.held)})")
    for node in [] if cell.latch else cell.held:
        if node not in table:
            raise CellError(f"{where}: no droop.{node} for held node {node}")

    holds = []
    for node, entry in table.items():
        key = f"droop.{node}"
        if not isinstance(entry, dict):
            raise CellError(f"{where}: {key} must be a table")
        unknown = set(entry) - DROOP_KEYS
        if unknown:
            raise CellError(f"{where}: {key}: unknown setting {', '.join(sorted(unknown))}")

        # the watched stage is any net that a transistor gated by the node drives
        driven = {net for device in subckt.devices if device.gate == node
                  for net in (device.drain, device.source)} - {node, "VDD", "VSS"}
        if entry.get("watch") not in driven:
            raise CellError(f"{where}: {key}.watch must name a net that a gate on {node} drives "
                            f"({', '.join(sorted(driven))})")
        check = entry.get("check", False)
        if not isinstance(check, bool):
            raise CellError(f"{where}: {key}.check must be true or false")
        levels = [held for held in entry if held.startswith("held_")]
        if not levels:
            raise CellError(f"{where}: {key} needs held_1 or held_0")
        if check and len(levels) > 1:
            raise CellError(f"{where}: {key}.check needs a node held at one level only")

        # the rows follow the file, level by level
        for held in levels:
            states = entry[held]
            if not isinstance(states, list) or not states:
                raise CellError(f"{where}: {key}.{held} must be a list of input states")
            holds.append(Hold(node, int(held[-1]), entry["watch"], tuple(
                _state(cell, state, f"{key}.{held}[{index}]", where) for index, state in enumerate(states)), check))
    return tuple(holds)


def _state(cell, raw, key, where):
    if not isinstance(raw, dict):
        raise CellError(f"{where}: {key} must be a table")
    unknown = set(raw) - STATE_KEYS
    if unknown:
        raise CellError(f"{where}: {key}: unknown setting {', '.join(sorted(unknown))}")
    missing = {"name", "edges", "start"} - set(raw)
    if missing:
        raise CellError(f"{where}: {key} needs {', '.join(sorted(missing))}")
    if not isinstance(raw["name"], str) or not raw["name"]:
        raise CellError(f"{where}: {key}.name must be a text")
    if type(raw["edges"]) is not int or raw["edges"] not in (1, 2):
        raise CellError(f"{where}: {key}.edges must be 1 or 2")

    start = _levels(cell, raw["start"], f"{key}.start", where)
    absent = [pin for pin in cell.data if pin not in start]
    if absent:
        raise CellError(f"{where}: {key}.start gives no level for {', '.join(absent)}")
    moves = {}
    level = dict(start)
    for side in ("early", "late"):
        moves[side] = _levels(cell, raw.get(side, {}), f"{key}.{side}", where)
        for pin, value in moves[side].items():
            if level[pin] == value:
                raise CellError(f"{where}: {key}.{side} moves {pin} to {value}, where it already is")
            level[pin] = value
    return State(raw["name"], raw["edges"], start, **moves)


def _levels(cell, raw, key, where):
    """Input levels by pin, where all stands for every data input and a named pin overrides it."""
    if not isinstance(raw, dict):
        raise CellError(f"{where}: {key} must map data inputs to 0 or 1")
    for pin, value in raw.items():
        if pin != "all" and pin not in cell.data:
            raise CellError(f"{where}: {key}.{pin}: not a data input ({', '.join(cell.data)})")
        if type(value) is not int or value not in (0, 1):
            raise CellError(f"{where}: {key}.{pin} must be 0 or 1")
    levels = {pin: raw["all"] for pin in cell.data} if "all" in raw else {}
    levels.update({pin: value for pin, value in raw.items() if pin != "all"})
    return levels

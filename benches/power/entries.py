"""Every internal_power entry of a corner's Liberty file simulated again in plain ngspice decks, with the
figures of three-state outputs that signoff arcs does not simulate (disable arcs, floating capacitance)."""

import argparse
import itertools
import json
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from ulpmemtest.char import cells as cell_table  # noqa: E402
from ulpmemtest.char import functions, reader  # noqa: E402
from ulpmemtest.char.bench import CORNERS, LOWER, UPPER, full_ramp  # noqa: E402
from ulpmemtest.char.characterise import DATA_SLEW, EDGE_GUARD, START, settle_time  # noqa: E402
from ulpmemtest.char.run import library_name  # noqa: E402

NS, PF, PJ = 1e-9, 1e-12, 1e-12
LEAK_WINDOW = 0.1e-9    # s, the leakage sample at the end of each window, as char takes it
MAX_STEP = 5e-12        # char's table step, taken for the CLK and data groups too
LEVEL_TOLERANCE = 0.1   # share of VDD from its rail that a switched output must reach
TIMEOUT = 1800          # s for one deck

# BOUND
# An entry passes within RELATIVE of its fresh value, or within FLOOR (pJ) where that is more.
# The two simulations differ by at most 1.8% and, on entries below 0.1 fJ, by 0.0004 fJ
# (doc/characterisation.md), and only where copies share a deck. Entries near zero are the
# small difference of charge that the input couples in and takes back (falling outputs of the
# inverters and ulm_nor2_x1, the data pin of ulm_tspc_dff_x1 with the clock high), where a
# share of the value says nothing, so they are held to the floor. A move of 0.004 fJ or more
# fails.
RELATIVE = 0.05
FLOOR = 2e-6
# Disable delays and transitions pass within 5% or 2 ps, and the floating capacitance within 5%.
FIGURE_RELATIVE = 0.05
FIGURE_FLOOR = {"three_state_disable": 0.002, "capacitance": 0.0}

BUILT = ROOT / "build/lib"
EXTRACTED = ROOT / "build/extracted"


class EntriesError(Exception):
    pass


# DEFINITIONS

def side_states(function, pin, inputs):
    """States of the other inputs in which function follows pin, with the sense."""
    others = [p for p in inputs if p != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        low = functions.evaluate(function, {**side, pin: 0})
        high = functions.evaluate(function, {**side, pin: 1})
        if low != high:
            states.append((side, bool(high)))
    return states


def slowest(delays):
    """Pin of the largest delay, a tie going to the later name, as char chooses it."""
    if not delays:
        raise EntriesError("no data pin to choose the slowest of")
    return max(delays, key=lambda pin: (delays[pin], pin))


def worst_of(values):
    """Largest figure of an entry over its side states, as char takes it."""
    if not values:
        raise EntriesError("no figure to take the worst of")
    return max(values)


def pwl(level, edges):
    """Corners (s, V) of a straight-ramp source from a start level and (middle s, level, slew ns) edges."""
    points = [(0.0, level)]
    for middle, new, slew in edges:
        ramp = full_ramp(slew) * NS
        start = middle - ramp / 2
        if start <= points[-1][0]:
            raise EntriesError(f"edge at {middle:.4g} s overlaps the one before")
        points += [(start, level), (start + ramp, new)]
        level = new
    return points


@dataclass
class Window:
    key: tuple            # (pin, related_pin, when, table, index_1, index_2)
    begin: float
    end: float
    load: float = 0.0     # pF whose C V2 comes off, where the output rises
    expect: tuple = None  # (output pin, level) at the end of the window


@dataclass
class Copy:
    name: str
    waves: dict           # input pin: (start level, edges)
    loads: dict           # output pin: pF
    stop: float
    windows: list = field(default_factory=list)
    watch: list = field(default_factory=list)      # pins whose voltage is written besides the supply
    openings: list = field(default_factory=list)   # clock arcs: opening times
    values: list = field(default_factory=list)     # clock arcs: output after the second and third openings
    ic: dict = field(default_factory=dict)         # output pin: volts it starts from, as .ic sets it
    inner: list = field(default_factory=list)      # inner nodes whose voltage is written
    release: tuple = ()                            # enable copies: (stored value, fall time, slew, load)
    driven: dict = field(default_factory=dict)     # output pin: (start level, edges) of a source on it


class Cell:
    """One cell of cells/char.toml with the logic of its groups."""

    def __init__(self, settings, grid, vdd):
        self.settings, self.grid, self.vdd = settings, grid, vdd
        self.name = settings.name
        self.loads = settings.load or grid.load
        if settings.sequential:
            self.open_level = 1 if settings.opens == "rise" else 0
            self.sides = {}
            for pin in settings.data:
                states = side_states(settings.next_state, pin, settings.data)
                if not states:
                    raise EntriesError(f"{self.name}: next_state does not depend on {pin}")
                self.sides[pin] = states[0][0]

    # COMBINATIONAL
    def arc_copies(self):
        copies = []
        for output, function in self.settings.outputs.items():
            for pin in functions.pins(function):
                states = side_states(function, pin, self.settings.inputs)
                if len({positive for _, positive in states}) > 1:
                    raise EntriesError(f"{self.name}: {pin} to {output} is non-unate")
                for (i, slew), (j, load), (k, (side, positive)) in itertools.product(
                        enumerate(self.grid.slew), enumerate(self.loads), enumerate(states)):
                    copies.append(self._arc(output, pin, side, positive, slew, load, f"{pin}{k}_{i}_{j}"))
        return copies

    def _arc(self, output, pin, side, positive, slew, load, name):
        vdd = self.vdd
        ramp = full_ramp(slew) * NS
        settle = settle_time(load, slew)
        rise_at = START + ramp
        fall_at = rise_at + ramp + settle
        stop = fall_at + ramp + settle
        waves = {p: (vdd * v, []) for p, v in side.items()}
        waves[pin] = (0.0, [(rise_at, vdd, slew), (fall_at, 0.0, slew)])
        copy = Copy(name, waves, {output: load}, stop)
        for begin, end, input_rising in ((rise_at - ramp / 2, fall_at - ramp / 2 - EDGE_GUARD, True),
                                         (fall_at - ramp / 2, stop, False)):
            rising = input_rising == positive
            table = "rise_power" if rising else "fall_power"
            copy.windows.append(Window((output, pin, None, table, slew, load), begin, end,
                                       load if rising else 0.0, (output, int(rising))))
        return copy

    # REGISTERS
    def state(self, pin, value):
        return {**self.sides[pin], pin: value}

    def out(self, levels):
        return int(functions.evaluate(self.settings.next_state, levels))

    def quiet(self, pin):
        others = [p for p in self.settings.data if p != pin]
        return self.sides[others[0]][pin] if others else 0

    def _register(self, openings, widths, data, initial, clock_slew, load, stop, name):
        vdd, settings = self.vdd, self.settings
        opened, closed = vdd * self.open_level, vdd * (1 - self.open_level)
        clock = []
        for when, width in zip(openings, widths):
            clock.append((when, opened, clock_slew))
            if when + width + full_ramp(clock_slew) * NS / 2 < stop:
                clock.append((when + width, closed, clock_slew))
        waves = {pin: (vdd * initial.get(pin, 0), []) for pin in settings.data}
        for when, pin, value, slew in sorted(data):
            waves[pin][1].append((when, vdd * value, slew))
        waves[settings.clock] = (closed, clock)
        if settings.enable:
            waves[settings.enable] = (vdd, [])
        return Copy(name, waves, {settings.output: load}, stop)

    def clock_arc(self, pin, slew, load, name):
        """Clock to output at one grid point, the output changing at the second and third openings."""
        settings = self.settings
        dynamic = settings.dynamic
        half = settle_time(load, slew)
        ramp = full_ramp(slew) * NS
        first = START + ramp
        openings = [first, first + 2 * half, first + 4 * half]
        start_value = self.quiet(pin)
        move = half if dynamic else 1.5 * half
        data = [(first + move, pin, 1 - start_value, DATA_SLEW), (first + 2 * half + move, pin, start_value, DATA_SLEW)]
        stop = first + (5 if dynamic else 6) * half
        copy = self._register(openings, [half] * 3, data, self.state(pin, start_value), slew, load, stop, name)
        copy.watch = [settings.clock, settings.output]
        # a dynamic block's window is its open phase; a flip-flop's runs on to the data move,
        # over the closing edge on which its second stage precharges
        window = half - ramp / 2 if dynamic else move - full_ramp(DATA_SLEW) * NS / 2
        for k, new_value in ((1, 1 - start_value), (2, start_value)):
            value = self.out(self.state(pin, new_value))
            table = "rise_power" if value else "fall_power"
            begin = openings[k] - ramp / 2
            copy.windows.append(Window((settings.output, settings.clock, None, table, slew, load), begin,
                                       openings[k] + window, load if value else 0.0, (settings.output, value)))
        copy.openings = openings
        copy.values = [self.out(self.state(pin, 1 - start_value)), self.out(self.state(pin, start_value))]
        return copy

    def clock_arc_copies(self, pin):
        return [self.clock_arc(pin, slew, load, f"arc_{i}_{j}") for (i, slew), (j, load) in
                itertools.product(enumerate(self.grid.clock_slew), enumerate(self.grid.load))]

    def steady_when(self, levels, steady):
        settings = self.settings
        if not settings.dynamic:
            return functions.minterm({**levels, settings.output: steady})
        return settings.next_state if steady else f"!({settings.next_state})"

    def clock_power_copies(self, pin):
        settings, grid = self.settings, self.grid
        load = grid.load[1]
        copies = []
        for value in (0, 1):
            levels = self.state(pin, value)
            steady = self.out(levels)
            when = self.steady_when(levels, steady).replace(" ", "")
            for i, slew in enumerate(grid.clock_slew):
                half = settle_time(load, slew)
                ramp = full_ramp(slew) * NS
                first = START + ramp
                openings = [first, first + 2 * half, first + 4 * half]
                copy = self._register(openings, [half] * 3, [], levels, slew, load, first + 6 * half,
                                      f"clock{value}_{i}")
                opened = openings[2] - ramp / 2
                phases = {"open": (opened, opened + half), "close": (opened + half, opened + 2 * half)}
                for phase, (begin, end) in phases.items():
                    rises = (phase == "open") == (settings.opens == "rise")
                    table = "rise_power" if rises else "fall_power"
                    copy.windows.append(Window((settings.clock, None, when, table, slew, None), begin, end))
                copies.append(copy)
        return copies

    def data_power_copies(self):
        settings = self.settings
        load = self.grid.load[1]
        ramp = full_ramp(DATA_SLEW) * NS
        copies = []
        for pin in settings.data:
            if settings.dynamic:
                # moves centred on the closing edges, each window through the closed phase
                half = settle_time(load, DATA_SLEW)
                first = START + ramp
                openings = [first, first + 2 * half, first + 4 * half]
                quiet = self.quiet(pin)
                data = [(first + half, pin, 1 - quiet, DATA_SLEW), (first + 3 * half, pin, quiet, DATA_SLEW)]
                copy = self._register(openings, [half] * 3, data, self.state(pin, quiet), DATA_SLEW, load,
                                      first + 4 * half, f"data_{pin}")
                for k, value in ((1, 1 - quiet), (3, quiet)):
                    begin = first + k * half - ramp / 2
                    table = "rise_power" if value else "fall_power"
                    copy.windows.append(Window((pin, None, None, table, None, None), begin, begin + half))
                copies.append(copy)
                continue
            for level in (0, 1):
                settle = settle_time(load, DATA_SLEW)
                rise_at = START + ramp
                fall_at = rise_at + settle
                stop = fall_at + settle
                waves = {p: (self.vdd * v, []) for p, v in self.sides[pin].items()}
                waves[pin] = (0.0, [(rise_at, self.vdd, DATA_SLEW), (fall_at, 0.0, DATA_SLEW)])
                waves[settings.clock] = (self.vdd * level, [])
                copy = Copy(f"data_{pin}{level}", waves, {settings.output: load}, stop)
                when = settings.clock if level else f"!{settings.clock}"
                for table, begin, end in (("rise_power", rise_at - ramp / 2, fall_at - ramp / 2),
                                          ("fall_power", fall_at - ramp / 2, stop)):
                    copy.windows.append(Window((pin, None, when, table, None, None), begin, end))
                copies.append(copy)
        return copies

    # LATCHES
    def stored(self, pin, value):
        """Data levels that store value."""
        return next(self.state(pin, v) for v in (0, 1) if self.out(self.state(pin, v)) == value)

    def transparent_copies(self):
        """Data to output through the open latch with the output driven, on the data grid."""
        settings = self.settings
        copies = []
        for pin in settings.data:
            side, positive = side_states(settings.next_state, pin, settings.data)[0]
            side = {**side, settings.clock: self.open_level, settings.enable: 1}
            for (i, slew), (j, load) in itertools.product(enumerate(self.grid.slew), enumerate(self.loads)):
                copies.append(self._arc(settings.output, pin, side, positive, slew, load, f"through_{pin}_{i}_{j}"))
        return copies

    def latch_data_copies(self):
        """Data moves with the latch closed on each stored value, and with it open and the output
        floating. Every copy starts open, so that its operating point stores the data."""
        settings, vdd = self.settings, self.vdd
        load = self.grid.load[1]
        ramp = full_ramp(DATA_SLEW) * NS
        settle = settle_time(load, DATA_SLEW)
        first = START + 0.5 * NS
        second = first + settle
        stop = second + settle
        opened = settings.clock if self.open_level else f"!{settings.clock}"
        closed = f"!{settings.clock}" if self.open_level else settings.clock
        copies = []
        for pin in settings.data:
            cases = [(1 - self.open_level, 1, stored, closed) for stored in (0, 1)]
            cases.append((self.open_level, 0, 0, f"{opened}&!{settings.enable}"))
            for clock_level, enable, stored, when in cases:
                waves = {p: (vdd * v, []) for p, v in self.sides[pin].items()}
                waves[pin] = (vdd * stored, [(first, vdd * (1 - stored), DATA_SLEW), (second, vdd * stored, DATA_SLEW)])
                clock = [] if clock_level == self.open_level else [(START, vdd * clock_level, DATA_SLEW)]
                waves[settings.clock] = (vdd * self.open_level, clock)
                waves[settings.enable] = (vdd * enable, [])
                copy = Copy(f"data_{pin}_{clock_level}{stored}", waves, {settings.output: load}, stop)
                for begin, end, rising in ((first - ramp / 2, second - ramp / 2, not stored),
                                           (second - ramp / 2, stop, bool(stored))):
                    table = "rise_power" if rising else "fall_power"
                    copy.windows.append(Window((pin, None, when, table, None, None), begin, end))
                copies.append(copy)
        return copies

    def _enable(self, pin, value, start, slew, load, name):
        """The enable rising and falling again, the latch open on data that store value and the
        output starting at start volts."""
        settings, vdd = self.settings, self.vdd
        ramp = full_ramp(slew) * NS
        rise_at = START + ramp
        fall_at = rise_at + settle_time(load, slew)
        stop = fall_at + settle_time(0.0, slew)
        waves = {p: (vdd * v, []) for p, v in self.stored(pin, value).items()}
        waves[settings.clock] = (vdd * self.open_level, [])
        waves[settings.enable] = (0.0, [(rise_at, vdd, slew), (fall_at, 0.0, slew)])
        copy = Copy(name, waves, {settings.output: load}, stop, ic={settings.output: start})
        return copy, (rise_at - ramp / 2, fall_at - ramp / 2 - EDGE_GUARD), (fall_at - ramp / 2, stop), fall_at

    def enable_copies(self, pin):
        """The output leaving the other rail at each grid point, whose copies also time the release
        of the driver, and the enable moving with the output steady, for the enable pin's group."""
        settings = self.settings
        output, enable = settings.output, settings.enable
        copies = []
        for start, value in ((0.0, 1), (self.vdd, 0)):
            table = "rise_power" if value else "fall_power"
            gate = settings.drivers[value]
            for (i, slew), (j, load) in itertools.product(enumerate(self.grid.slew), enumerate(self.loads)):
                copy, on, off, fall_at = self._enable(pin, value, start, slew, load, f"enable{value}_{i}_{j}")
                copy.windows.append(Window((output, enable, None, table, slew, load), *on, load if value else 0.0,
                                           (output, value)))
                copy.watch = [enable] + ([gate] if gate in settings.inputs else [])
                copy.inner = [] if gate in settings.inputs else [gate]
                copy.release = (value, fall_at, slew, load)
                copies.append(copy)
            copy, on, off, _ = self._enable(pin, 1 - value, start, DATA_SLEW, self.grid.load[1], f"steady{value}")
            copy.windows += [Window((enable, None, None, "rise_power", None, None), *on, 0.0, (output, 1 - value)),
                             Window((enable, None, None, "fall_power", None, None), *off, 0.0, (output, 1 - value))]
            copies.append(copy)
        return copies

    def floating_copies(self, pin):
        """A source ramping the output up and down with the enable low, for each stored value."""
        settings, vdd = self.settings, self.vdd
        ramp = full_ramp(DATA_SLEW) * NS
        rise_at = START + ramp
        fall_at = rise_at + ramp + 1 * NS
        stop = fall_at + ramp + 1 * NS
        copies = []
        for value in (0, 1):
            waves = {p: (vdd * v, []) for p, v in self.stored(pin, value).items()}
            waves[settings.clock] = (vdd * self.open_level, [])
            waves[settings.enable] = (0.0, [])
            copy = Copy(f"floating{value}", waves, {}, stop)
            copy.driven = {settings.output: (0.0, [(rise_at, vdd, DATA_SLEW), (fall_at, 0.0, DATA_SLEW)])}
            copy.openings = [rise_at, fall_at]
            copies.append(copy)
        return copies


# NGSPICE

def subckt_ports(netlist, name):
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise EntriesError(f"{netlist}: {error}") from error
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise EntriesError(f"{netlist}: no .subckt {name}")


def models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def deck_text(cell, corner, copies, netlist, data, step):
    """A deck of copies of the cell, each on its own supply, input sources and load."""
    vdd = corner.vdd
    ports = subckt_ports(netlist, cell.name)
    inputs = [port for port in ports if port in cell.settings.inputs]
    outputs = [port for port in ports if port not in ("VDD", "VSS") and port not in inputs]
    lines = [f"* {cell.name} internal_power entries at {corner.name}",
             f".lib {models()}/models/cornerMOSlv.lib mos_{corner.process}",
             f".temp {corner.temp}",
             ".options method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16",
             f".include {Path(netlist).resolve()}"]
    vectors = []
    for k, copy in enumerate(copies):
        unknown = set(copy.waves) - set(inputs)
        if unknown:
            raise EntriesError(f"{cell.name}: no input {', '.join(sorted(unknown))}")
        nodes = {port: "0" if port == "VSS" else f"{port.lower()}_{k}" for port in ports}
        lines.append(f"x{k} {' '.join(nodes[port] for port in ports)} {cell.name}")
        lines.append(f"vvdd_{k} {nodes['VDD']} 0 {vdd}")
        for pin in inputs:
            level, edges = copy.waves.get(pin, (0.0, []))
            # corners of different sources that nearly meet stop ngspice on "timestep too small",
            # so every corner sits on 0.1 ps, as in char
            text = " ".join(f"{round(t * 1e13) / 1e13:.10g} {v:.6g}" for t, v in pwl(level, edges))
            lines.append(f"v{pin.lower()}_{k} {nodes[pin]} 0 pwl({text})")
        for pin in outputs:
            if pin in copy.driven:
                level, edges = copy.driven[pin]
                text = " ".join(f"{round(t * 1e13) / 1e13:.10g} {v:.6g}" for t, v in pwl(level, edges))
                lines.append(f"vdrive{pin.lower()}_{k} {nodes[pin]} 0 pwl({text})")
                vectors.append(f"i(vdrive{pin.lower()}_{k})")
            else:
                lines.append(f"c{pin.lower()}_{k} {nodes[pin]} 0 {copy.loads.get(pin, 1e-6) * PF:.6g}")
        lines += [f".ic v({nodes[pin]})={volts:.6g}" for pin, volts in copy.ic.items()]
        vectors.append(f"i(vvdd_{k})")
        vectors += [f"v({nodes[pin]})" for pin in dict.fromkeys(copy.watch + [w.expect[0] for w in copy.windows
                                                                              if w.expect])]
        vectors += [f"v(x{k}.{node.lower()})" for node in copy.inner]
    end_ps = math.ceil((max(copy.stop for copy in copies) + 5e-12) / 10e-12) * 10
    lines += [".control",
              f"pre_osdi {models()}/osdi/psp103.osdi",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(vectors)}",
              f"tran 1p {end_ps}p 0 {step:g}",
              f"wrdata {data} {' '.join(vectors)}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors


def read_waves(path, vectors):
    """Columns of a wrdata file by vector name, every line read or the run fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise EntriesError(f"{path}: {error}") from error
    if not lines or lines[0].split() != ["time"] + vectors:
        raise EntriesError(f"{path}: header does not name time and the {len(vectors)} saved vectors")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError as error:
            raise EntriesError(f"{path}:{number}: unreadable line") from error
        if len(row) != len(vectors) + 1:
            raise EntriesError(f"{path}:{number}: {len(row)} columns, not {len(vectors) + 1}")
        rows.append(row)
    if len(rows) < 2:
        raise EntriesError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise EntriesError(f"{path}: a value is not finite or time runs backwards")
    return {name: table[:, column] for column, name in enumerate(["time"] + vectors)}


ERRORS = ("error", "fatal", "singular matrix", "timestep too small", "aborted")


def run_deck(deck, vectors, data, stop):
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=TIMEOUT,
                              cwd=deck.parent, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except (OSError, subprocess.TimeoutExpired) as error:
        raise EntriesError(f"{deck}: ngspice did not run: {error}") from error
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    found = [line.strip() for line in log.splitlines() if any(word in line.lower() for word in ERRORS)]
    if done.returncode != 0 or found:
        raise EntriesError(f"{deck}: ngspice ended with code {done.returncode}: {'; '.join(found[:3])}")
    waves = read_waves(data, vectors)
    data.unlink()
    if waves["time"][-1] < stop * 0.999:
        raise EntriesError(f"{deck}: run stopped at {waves['time'][-1]:.4g} s of {stop:.4g} s")
    return waves


def simulate(cell, corner, copies, workdir, name):
    """Waveforms of every copy from one transient, repeated once at half the step limit where
    ngspice stops on a short step."""
    netlist = EXTRACTED / f"{cell.name}.spice"
    if not netlist.is_file():
        raise EntriesError(f"{netlist}: no extracted netlist (run signoff extract)")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    stop = max(copy.stop for copy in copies)
    for step in (MAX_STEP, MAX_STEP / 2):
        deck = workdir / f"{name}.sp"
        data = workdir / f"{name}.txt"
        data.unlink(missing_ok=True)
        text, vectors = deck_text(cell, corner, copies, netlist, data.name, step)
        deck.write_text(text)
        try:
            return run_deck(deck, vectors, data, stop)
        except EntriesError as error:
            if "timestep too small" not in str(error).lower() or step < MAX_STEP:
                raise


# MEASUREMENT

def integral(time, values, start, end):
    if time[-1] < end < time[-1] + 1e-13:
        end = float(time[-1])
    if not time[0] <= start < end <= time[-1]:
        raise EntriesError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def window_energy(time, supply, vdd, window):
    """Supply energy over the window in pJ, less the leakage at its end and the load's C V2."""
    leak = integral(time, supply, window.end - LEAK_WINDOW, window.end) / LEAK_WINDOW
    energy = vdd * (integral(time, supply, window.begin, window.end) - leak * (window.end - window.begin))
    return energy / PJ - window.load * vdd * vdd


def crossing(time, values, level, rising, after):
    mask = time >= after
    t, v = time[mask], values[mask]
    if rising:
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if not len(hits):
        raise EntriesError(f"no {'rise' if rising else 'fall'} through {level:.3g} V after {after:.4g} s")
    k = hits[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def copy_figures(cell, copies, waves):
    """Energy of every window of every copy, the output checked at each window's end."""
    figures = {}
    for k, copy in enumerate(copies):
        supply = -waves[f"i(vvdd_{k})"]
        for window in copy.windows:
            if window.expect:
                pin, level = window.expect
                at = float(np.interp(window.end, waves["time"], waves[f"v({pin.lower()}_{k})"])) / cell.vdd
                if abs(at - level) > LEVEL_TOLERANCE:
                    raise EntriesError(f"{cell.name} {copy.name}: {pin} at {at:.2f} VDD at the end of a window, "
                                       f"not {level}")
            figures.setdefault(window.key, []).append(window_energy(waves["time"], supply, cell.vdd, window))
    return figures


def three_state_figures(cell, copies, waves):
    """Disable delay and transition of each enable copy, from the enable's middle to that of the
    gate of the driver it lets go, and the rise and fall capacitance of each copy with a source on
    its floating output, as charge over swing."""
    settings, vdd, time = cell.settings, cell.vdd, waves["time"]
    figures = {}
    for k, copy in enumerate(copies):
        if copy.release:
            value, fall_at, slew, load = copy.release
            gate = settings.drivers[value]
            wave = waves[f"v({gate.lower()}_{k})" if gate in settings.inputs else f"v(x{k}.{gate.lower()})"]
            begin = fall_at - full_ramp(slew) * NS / 2
            t_off = crossing(time, waves[f"v({settings.enable.lower()}_{k})"], vdd / 2, False, begin - 1e-12)
            rising = bool(value)
            first = crossing(time, wave, (LOWER if rising else UPPER) * vdd, rising, begin)
            last = crossing(time, wave, (UPPER if rising else LOWER) * vdd, rising, first)
            key = "fall" if value else "rise"
            place = (settings.output, settings.enable, "three_state_disable")
            figures[place + (f"cell_{key}", slew, load)] = [(crossing(time, wave, vdd / 2, rising, begin) - t_off) / NS]
            figures[place + (f"{key}_transition", slew, load)] = [(last - first) / NS]
        for pin in copy.driven:
            current = -waves[f"i(vdrive{pin.lower()}_{k})"]
            ramp = full_ramp(DATA_SLEW) * NS
            for at, table in zip(copy.openings, ("rise_capacitance", "fall_capacitance")):
                charge = integral(time, current, at - ramp / 2, at + ramp / 2 + 0.2 * NS)
                figures.setdefault((pin, None, "capacitance", table, None, None), []).append(abs(charge) / vdd / PF)
    return figures


def clock_delays(cell, copies, waves):
    """Largest clock to output delay of each copy, by the 50% points."""
    settings, vdd = cell.settings, cell.vdd
    delays = []
    for k, copy in enumerate(copies):
        time = waves["time"]
        clock, output = waves[f"v({settings.clock.lower()}_{k})"], waves[f"v({settings.output.lower()}_{k})"]
        found = []
        for opening, value in zip(copy.openings[1:], copy.values):
            t_clock = crossing(time, clock, vdd / 2, settings.opens == "rise", opening - 0.5 * NS)
            found.append(crossing(time, output, vdd / 2, bool(value), t_clock - 0.2 * NS) - t_clock)
        delays.append(max(found))
    return delays


def timing(copy):
    """Times at which a copy's sources bend, and its stop."""
    corners = {round(t * 1e13) for level, edges in [*copy.waves.values(), *copy.driven.values()]
               for t, _ in pwl(level, edges)}
    return round(copy.stop * 1e13), tuple(sorted(corners))


def run_copies(cell, corner, copies, workdir):
    """Figures of every window of the copies, one deck for the copies of each timing.

    ngspice steps a deck at the union of its copies' edges, so copies on different timings cost
    more together than apart (the 29 copies of ulm_orp8_x1 at tt took 144 s in one deck and 40 s
    this way, with about 0.3 s of each deck spent reading the models).
    """
    decks = {}
    for copy in copies:
        decks.setdefault(timing(copy), []).append(copy)
    figures, others = {}, {}
    for group in decks.values():
        waves = simulate(cell, corner, group, workdir, f"{cell.name}_{group[0].name}")
        for key, values in copy_figures(cell, group, waves).items():
            figures.setdefault(key, []).extend(values)
        for key, values in three_state_figures(cell, group, waves).items():
            others.setdefault(key, []).extend(values)
    return figures, others


def measure_cell(settings, grid, corner, workdir):
    """Fresh figures of every entry of one cell in pJ, those of its three-state output, and for a
    register the data pin of its clock arcs with the delay of each data pin (ns) that chose it."""
    cell = Cell(settings, grid, corner.vdd)
    if not settings.sequential:
        return (*run_copies(cell, corner, cell.arc_copies(), workdir), None)

    # each probe has a deck of its own, as in char, because the data pins of a dynamic block
    # differ by well under a femtosecond and the shared deck's steps would choose among them
    delays = {}
    if len(settings.data) > 1:
        middle = grid.clock_slew[len(grid.clock_slew) // 2]
        for pin in settings.data:
            probe = cell.clock_arc(pin, middle, grid.load[1], f"slowest_{pin}")
            waves = simulate(cell, corner, [probe], workdir, f"{cell.name}_slowest_{pin}")
            delays[pin] = clock_delays(cell, [probe], waves)[0] / NS
    pin = slowest(delays) if delays else settings.data[0]
    copies = cell.clock_arc_copies(pin) + cell.clock_power_copies(pin)
    if settings.latch:
        copies += (cell.latch_data_copies() + cell.transparent_copies() + cell.enable_copies(pin)
                   + cell.floating_copies(pin))
    else:
        copies += cell.data_power_copies()
    return (*run_copies(cell, corner, copies, workdir), {"pin": pin, "delays_ns": delays})


# LIBERTY

def key_text(key):
    pin, related, when, table, index_1, index_2 = key
    place = "" if index_1 is None else f" at {index_1:g}" + ("" if index_2 is None else f", {index_2:g}")
    group = f"{pin}" + (f" from {related}" if related else "") + (f" when {when}" if when else "")
    return f"{group} {table}{place}"


def table_points(indexes, rows):
    """(index_1, index_2, value) of each entry of a scalar, one- or two-index table, or None where
    the rows do not fit the indexes."""
    if set(indexes) == {"index_1", "index_2"}:
        if len(rows) == len(indexes["index_1"]) and all(len(row) == len(indexes["index_2"]) for row in rows):
            return [(x, y, value) for x, row in zip(indexes["index_1"], rows)
                    for y, value in zip(indexes["index_2"], row)]
    elif set(indexes) == {"index_1"}:
        if len(rows) == 1 and len(rows[0]) == len(indexes["index_1"]):
            return [(x, None, value) for x, value in zip(indexes["index_1"], rows[0])]
    elif not indexes and len(rows) == 1 and len(rows[0]) == 1:
        return [(None, None, rows[0][0])]
    return None


def liberty_entries(text):
    """Every internal_power entry of a Liberty text by cell and key, in pJ."""
    try:
        library = reader.parse(text)
    except reader.LibertyError as error:
        raise EntriesError(f"Liberty unreadable: {error}") from error
    found = {}
    for cell in library.find("cell"):
        entries = found.setdefault(cell.names[0], {})
        for pin in cell.find("pin"):
            for group in pin.find("internal_power"):
                related = group.attributes.get("related_pin")
                when = group.attributes.get("when")
                when = when.replace(" ", "") if when else None
                for table in group.groups:
                    if table.kind not in ("rise_power", "fall_power"):
                        raise EntriesError(f"{cell.names[0]} {pin.names[0]}: unexpected {table.kind} group")
                    try:
                        indexes, rows = reader.table(table)
                    except (reader.LibertyError, IndexError) as error:
                        raise EntriesError(f"{cell.names[0]} {pin.names[0]} {table.kind}: {error}") from error
                    points = table_points(indexes, rows)
                    if points is None:
                        raise EntriesError(f"{cell.names[0]} {pin.names[0]} {table.kind}: {len(rows)} rows of "
                                           f"{len(rows[0])} for index lengths "
                                           f"{[len(index) for index in indexes.values()]}")
                    for x, y, value in points:
                        key = (pin.names[0], related, when, table.kind, x, y)
                        if key in entries:
                            raise EntriesError(f"{cell.names[0]}: {key_text(key)} twice")
                        entries[key] = value
    return found


def liberty_figures(text):
    """The disable arcs and the rise and fall capacitance of every three-state output of a Liberty
    text by cell and key, in ns and pF."""
    try:
        library = reader.parse(text)
    except reader.LibertyError as error:
        raise EntriesError(f"Liberty unreadable: {error}") from error
    found = {}
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            if "three_state" not in pin.attributes:
                continue
            name, entries = pin.names[0], found.setdefault(cell.names[0], {})
            for table in ("rise_capacitance", "fall_capacitance"):
                try:
                    entries[(name, None, "capacitance", table, None, None)] = float(pin.attributes[table])
                except (KeyError, ValueError) as error:
                    raise EntriesError(f"{cell.names[0]} {name}: no readable {table}") from error
            for timing in pin.find("timing"):
                if timing.attributes.get("timing_type") != "three_state_disable":
                    continue
                related = timing.attributes.get("related_pin")
                for table in timing.groups:
                    try:
                        points = table_points(*reader.table(table))
                    except (reader.LibertyError, IndexError) as error:
                        raise EntriesError(f"{cell.names[0]} {name} {table.kind}: {error}") from error
                    if points is None:
                        raise EntriesError(f"{cell.names[0]} {name} {table.kind}: values do not fit the indexes")
                    for x, y, value in points:
                        entries[(name, related, "three_state_disable", table.kind, x, y)] = value
    return found


def figure_within(key, liberty, fresh):
    return abs(liberty - fresh) <= max(FIGURE_RELATIVE * abs(fresh), FIGURE_FLOOR[key[2]])


def compare_figures(text, fresh):
    """Every three-state figure out of bound or missing on either side, of the cells that fresh names."""
    liberty = liberty_figures(text)
    failures = []
    for name, figures in fresh.items():
        for key, value in figures.items():
            found = liberty.get(name, {}).get(key)
            if found is None:
                failures.append(f"{name}: {figure_text(key)}: no Liberty figure")
            elif not figure_within(key, found, value):
                failures.append(f"{name}: {figure_text(key)}: Liberty {found:.4g}, fresh {value:.4g}")
        for key in liberty.get(name, {}):
            if key not in figures:
                failures.append(f"{name}: {figure_text(key)}: no fresh figure")
    return failures


def figure_text(key):
    pin, related, kind, table, index_1, index_2 = key
    place = "" if index_1 is None else f" at {index_1:g}, {index_2:g}"
    return f"{pin}" + (f" from {related}" if related else "") + f" {kind} {table}{place}"


def within(liberty, fresh):
    return abs(liberty - fresh) <= max(RELATIVE * abs(fresh), FLOOR)


def used(liberty, fresh):
    """Share of its bound that an entry's difference takes."""
    return abs(liberty - fresh) / max(RELATIVE * abs(fresh), FLOOR)


def compare(text, fresh):
    """Every entry out of bound, missing on either side, or of a cell that one side lacks."""
    liberty = liberty_entries(text)
    failures = []
    for name, entries in fresh.items():
        if name not in liberty:
            failures.append(f"{name}: not in the Liberty file")
            continue
        for key, value in entries.items():
            if key not in liberty[name]:
                failures.append(f"{name}: {key_text(key)}: no Liberty entry")
            elif not within(liberty[name][key], value):
                failures.append(f"{name}: {key_text(key)}: Liberty {liberty[name][key] / 1e-3:.4g} fJ, "
                                f"fresh {value / 1e-3:.4g} fJ")
    for name, entries in liberty.items():
        for key in entries:
            if key not in fresh.get(name, {}):
                failures.append(f"{name}: {key_text(key)}: no fresh figure")
    return failures


def worst(pairs):
    """Key of the pair (Liberty, fresh) that takes most of its bound; a tie goes to the first."""
    if not pairs:
        raise EntriesError("no entry to take the worst of")
    return max(pairs, key=lambda key: used(*pairs[key]))


# FILES

def entries_path(out, key):
    return Path(out) / "char" / f"entries_{key}.json"


def write(path, corner, fresh, liberty, slowest_pins, seconds, others=None, figures=None):
    rows = []
    for name, entries in fresh.items():
        for key, value in entries.items():
            pin, related, when, table, index_1, index_2 = key
            rows.append({"cell": name, "pin": pin, "related_pin": related, "when": when, "table": table,
                         "index_1": index_1, "index_2": index_2, "fresh": value,
                         "liberty": liberty.get(name, {}).get(key)})
    other_rows = []
    for name, entries in (others or {}).items():
        for key, value in entries.items():
            pin, related, kind, table, index_1, index_2 = key
            other_rows.append({"cell": name, "pin": pin, "related_pin": related, "kind": kind, "table": table,
                               "index_1": index_1, "index_2": index_2, "fresh": value,
                               "liberty": (figures or {}).get(name, {}).get(key)})
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": corner.name, "relative": RELATIVE, "floor": FLOOR,
                                "slowest": slowest_pins, "seconds": seconds, "entries": rows,
                                "figures": other_rows}, indent=1))


def read(path):
    """Fresh figures of a written file by cell and key."""
    try:
        found = json.loads(Path(path).read_text())
        fresh = {}
        for row in found["entries"]:
            key = (row["pin"], row["related_pin"], row["when"], row["table"], row["index_1"], row["index_2"])
            if not isinstance(row["fresh"], (int, float)) or not math.isfinite(row["fresh"]):
                raise EntriesError(f"{path}: {row['cell']} {key_text(key)}: fresh figure {row['fresh']!r}")
            fresh.setdefault(row["cell"], {})[key] = float(row["fresh"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise EntriesError(f"{path}: {error}") from error
    if not fresh:
        raise EntriesError(f"{path}: no entries")
    return fresh, found


def read_figures(path):
    """Fresh three-state figures of a written file by cell and key."""
    try:
        found = json.loads(Path(path).read_text())
        fresh = {}
        for row in found["figures"]:
            key = (row["pin"], row["related_pin"], row["kind"], row["table"], row["index_1"], row["index_2"])
            if row["kind"] not in FIGURE_FLOOR:
                raise EntriesError(f"{path}: {row['cell']}: unknown figure {row['kind']}")
            if not isinstance(row["fresh"], (int, float)) or not math.isfinite(row["fresh"]):
                raise EntriesError(f"{path}: {row['cell']} {figure_text(key)}: fresh figure {row['fresh']!r}")
            fresh.setdefault(row["cell"], {})[key] = float(row["fresh"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise EntriesError(f"{path}: {error}") from error
    return fresh


def summary(fresh, liberty):
    """One line per cell naming the entry that takes most of its bound."""
    lines = []
    for name, entries in fresh.items():
        pairs = {key: (liberty.get(name, {}).get(key), value) for key, value in entries.items()}
        missing = [key for key, (built, _) in pairs.items() if built is None]
        if missing:
            lines.append(f"{name:16} {len(missing)} entries missing from the built Liberty file")
            continue
        key = worst(pairs)
        built, value = pairs[key]
        lines.append(f"{name:16} worst {key_text(key)}: built {built / 1e-3:.4g} fJ, fresh {value / 1e-3:.4g} fJ, "
                     f"{used(built, value):.2f} of the bound")
    return lines


def corner_run(key, out, decks):
    started, cpu, children = time.time(), time.process_time(), os.times()
    corner = CORNERS[key]
    try:
        grid, settings = cell_table.load(ROOT)
    except cell_table.CellError as error:
        raise EntriesError(str(error)) from error
    fresh, others, pins, cells = {}, {}, {}, {}
    for cell in settings:
        if cell.physical or cell.constant:
            continue
        begun = time.time()
        figures, extra, pin = measure_cell(cell, grid, corner, Path(decks) / key)
        fresh[cell.name] = {entry: worst_of(values) for entry, values in figures.items()}
        if extra:
            others[cell.name] = {entry: worst_of(values) for entry, values in extra.items()}
        if pin:
            pins[cell.name] = pin
        cells[cell.name] = time.time() - begun
        print(f"entries {key}: {cell.name:16} {cells[cell.name]:6.1f} s", flush=True)

    liberty, built_figures = {}, {}
    for library in dict.fromkeys(cell.library for cell in settings if not cell.physical):
        built = BUILT / f"{library_name(corner, library)}.lib"
        try:
            text = built.read_text()
        except OSError as error:
            raise EntriesError(f"{built}: {error}") from error
        liberty.update(liberty_entries(text))
        built_figures.update(liberty_figures(text))
    ended = os.times()
    seconds = {"wall": time.time() - started, "cells": cells,
               "cpu": time.process_time() - cpu + ended.children_user - children.children_user
               + ended.children_system - children.children_system}
    path = entries_path(out, key)
    write(path, corner, fresh, liberty, pins, seconds, others, built_figures)
    lines = [f"entries {key}: wrote {path}, {sum(map(len, fresh.values()))} entries and "
             f"{sum(map(len, others.values()))} three-state figures in "
             f"{seconds['wall']:.0f} s, {seconds['cpu']:.0f} s of CPU"]
    return "\n".join(lines + [f"  {line}" for line in summary(fresh, liberty)])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", choices=sorted(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build"), help="writes OUT/char/entries_CORNER.json")
    parser.add_argument("--decks", default=str(ROOT / "build/entries"), help="decks and logs go to DECKS/CORNER")
    args = parser.parse_args(argv)
    failed = False
    # one process per corner, each running its decks one at a time
    with ProcessPoolExecutor(max_workers=len(args.corners)) as pool:
        jobs = {key: pool.submit(corner_run, key, args.out, args.decks) for key in dict.fromkeys(args.corners)}
        for key, job in jobs.items():
            try:
                print(job.result(), flush=True)
            except Exception as error:  # any crash fails the step, with the corner named
                print(f"entries {key}: {type(error).__name__}: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

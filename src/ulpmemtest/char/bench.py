"""A cell in one ngspice circuit, driven by piecewise-linear sources and loaded by capacitors."""

import math
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .ngspice import SimulationError

LOWER, UPPER = 0.2, 0.8  # slew thresholds, shares of VDD
MAX_STEP = 5e-12
COARSE_STEP = 20e-12  # constraints, energy and leakage runs


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt_1p20V_25C", "tt", 1.20, 25),
    "ss": Corner("ss_1p08V_125C", "ss", 1.08, 125),
    "ff": Corner("ff_1p32V_m40C", "ff", 1.32, -40),
    "sf": Corner("sf_1p20V_25C", "sf", 1.20, 25),
    "fs": Corner("fs_1p20V_25C", "fs", 1.20, 25),
}


def full_ramp(slew):
    """Rail-to-rail time of a straight ramp whose 20-80% time is slew."""
    return slew / (UPPER - LOWER)


class Wave:
    """Piecewise-linear source, each edge placed by its 50% time."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def edge(self, middle, level, slew):
        ramp = full_ramp(slew)
        start = middle - ramp / 2
        if start <= self.points[-1][0]:
            raise ValueError(f"edge at {middle:.4g} s overlaps the one before")
        self.points += [(start, self.level), (start + ramp, level)]
        return self

    def text(self):
        # corners of different sources that nearly meet give ngspice breakpoints a rounding
        # error apart, and it stops with "timestep too small", so every corner sits on 0.1 ps
        return " ".join(f"{round(t * 1e13) / 1e13:.10g} {v:.6g}" for t, v in self.points)


class Bench:
    def __init__(self, session, cell, corner, netlist):
        self.session = session
        self.cell = cell
        self.corner = corner
        netlist = Path(netlist)
        if not netlist.is_file():
            raise SimulationError(f"{netlist}: no extracted netlist (run signoff extract)")
        self.vdd = corner.vdd
        nodes = ["0" if port == "VSS" else port.lower() for port in cell.ports]
        outputs = [port for port in cell.ports if port not in ("VDD", "VSS") and port not in cell.inputs]
        lines = [
            f"* {cell.name} at {corner.name}",
            f".lib {session.models}/models/cornerMOSlv.lib mos_{corner.process}",
            f".temp {corner.temp}",
            # gear with a tight truncation limit, as signoff runs its own decks; the trapezoidal
            # rule with a 1 to 2 ps step limit stopped on "timestep too small" at source corners
            ".options method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16",
            f".include {netlist.resolve()}",
            f"xdut {' '.join(nodes)} {cell.name}",
            f"vvdd vdd 0 {self.vdd}",
        ]
        lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
        lines += [f"cload{pin.lower()} {pin.lower()} 0 1f" for pin in outputs]
        lines.append(".end")
        self.outputs = outputs
        self.runs = 0
        self.deck = "\n".join(lines)
        self.loaded = self.deck
        session.load(self.deck)

    def _set(self, waves, loads):
        for pin in self.cell.inputs:
            wave = waves.get(pin, Wave(0.0))
            self.session.command(f"alter v{pin.lower()} pwl = [ {wave.text()} ]")
        for pin in self.outputs:
            self.session.command(f"alter cload{pin.lower()} = {loads.get(pin, 1e-18):.6g}")

    def run(self, waves, loads, stop, max_step=MAX_STEP):
        unknown = set(waves) - set(self.cell.inputs)
        if unknown:
            raise SimulationError(f"{self.cell.name}: no input {', '.join(sorted(unknown))}")
        # ngspice can stop with "timestep too small" at a source corner or at a stop time of
        # many digits, depending only on those times and the step limit, so the run ends on a
        # whole 10 ps and a failed run is repeated on a reloaded circuit with half the step
        end_ps = math.ceil((stop + 5e-12) / 10e-12) * 10
        for attempt, (step, extra) in enumerate(((max_step, 0), (max_step / 2, 0), (max_step / 2, 10))):
            if attempt:
                self.session.load(self.loaded)
            self._set(waves, loads)
            try:
                self.session.run(f"tran 1p {end_ps + extra}p 0 {step:g}")
                break
            except SimulationError as error:
                if "timestep too small" not in str(error).lower() or attempt == 2:
                    raise
        self.runs += 1
        return Result(self, stop)

    def operating_point(self, levels, output=None):
        """Static power drawn from every source in W, and the output's level (0 or 1) if named."""
        waves = {pin: Wave(self.vdd if levels.get(pin) else 0.0) for pin in self.cell.inputs}
        self._set(waves, {})
        self.session.run("op")
        power = -self.vdd * float(self.session.vector("vvdd#branch")[0])
        for pin in self.cell.inputs:
            level = float(self.session.vector(pin.lower())[0])
            power -= level * float(self.session.vector(f"v{pin.lower()}#branch")[0])
        level = None
        if output:
            level = int(float(self.session.vector(output.lower())[0]) > self.vdd / 2)
        return power, level

    @contextmanager
    def preset(self, volts):
        """The circuit with nodes held at volts through the operating point of each run and let go
        in its transient, as .ic lines hold them."""
        held = " ".join(f"v({node.lower()})={level:.6g}" for node, level in volts.items())
        self.loaded = "\n".join(self.deck.splitlines()[:-1] + [f".ic {held}", ".end"])
        self.session.load(self.loaded)
        try:
            yield self
        finally:
            self.loaded = self.deck
            self.session.load(self.deck)

    def wave(self, node):
        """Volts of a port or an inner node of the cell over the last run."""
        name = node.lower() if node in self.cell.ports else f"xdut.{node.lower()}"
        return self.session.vector(name)

    def op_level(self, node):
        """Volts on an inner node of the cell at the last operating point."""
        return float(self.session.vector(f"xdut.{node.lower()}")[0])

    def inner_level(self, node, at):
        """Volts on an inner node of the cell at a time of the last run."""
        time = self.session.vector("time")
        return float(np.interp(at, time, self.session.vector(f"xdut.{node.lower()}")))

    def forced_power(self, levels, forced, settle, steps):
        """Static power in W from every source, inner nodes held at their volts by sources of their own,
        and what settle makes of transients of the same circuit from zero node volts.

        settle gets a function that runs such a transient to a stop time in steps of at most
        stop / steps and gives its mean power over the last and the previous tenth.
        """
        self._load_forced(levels, forced)
        try:
            self.session.run("op")
            power = float(self._source_power(forced)[0])

            def run(stop):
                self.session.run(f"tran {stop / steps / 10:g} {stop:g} 0 {stop / steps:g} uic")
                time = self.session.vector("time")
                if time[-1] < stop * 0.999:
                    raise SimulationError(f"run stopped at {time[-1]:.4g} s of {stop:.4g} s")
                drawn = self._source_power(forced)
                return (measure.mean(time, drawn, 0.9 * stop, stop),
                        measure.mean(time, drawn, 0.8 * stop, 0.9 * stop))

            return power, settle(run)
        finally:
            self.session.load(self.deck)

    def output_charge(self, output, levels, slew):
        """Charge in C that a source on a floating output delivers over a rising and over a falling
        ramp (slew in s), the inputs held at levels, in a circuit of its own."""
        ramp = full_ramp(slew)
        rise_at = 0.3e-9 + ramp
        fall_at = rise_at + ramp + 1e-9
        stop = fall_at + ramp + 1e-9
        wave = Wave(0.0).edge(rise_at, self.vdd, slew).edge(fall_at, 0.0, slew)
        node = output.lower()
        lines = [line for line in self.deck.splitlines()[:-1] if not line.startswith(f"cload{node} ")]
        lines.append(f"vout_{node} {node} 0 pwl({wave.text()})")
        self.session.load("\n".join(lines + [".end"]))
        try:
            for pin in self.cell.inputs:
                level = self.vdd if levels.get(pin) else 0.0
                self.session.command(f"alter v{pin.lower()} pwl = [ 0 {level:.6g} 1 {level:.6g} ]")
            end_ps = math.ceil((stop + 5e-12) / 10e-12) * 10
            self.session.run(f"tran 1p {end_ps}p 0 {MAX_STEP:g}")
            time = self.session.vector("time")
            if time[-1] < stop * 0.999:
                raise SimulationError(f"run stopped at {time[-1]:.4g} s of {stop:.4g} s")
            current = -self.session.vector(f"vout_{node}#branch")
            return tuple(measure.integral(time, current, at - ramp / 2, at + ramp / 2 + 0.2e-9)
                         for at in (rise_at, fall_at))
        finally:
            self.session.load(self.deck)

    def _load_forced(self, levels, forced):
        lines = self.deck.splitlines()[:-1]
        lines += [f"vforce_{node.lower()} xdut.{node.lower()} 0 {volts:.6g}" for node, volts in forced.items()]
        self.session.load("\n".join(lines + [".end"]))
        self._set({pin: Wave(self.vdd if levels.get(pin) else 0.0) for pin in self.cell.inputs}, {})

    def _source_power(self, forced):
        power = -self.vdd * self.session.vector("vvdd#branch")
        for pin in self.cell.inputs:
            power -= self.session.vector(pin.lower()) * self.session.vector(f"v{pin.lower()}#branch")
        for node, volts in forced.items():
            power -= volts * self.session.vector(f"vforce_{node.lower()}#branch")
        return power


class Result:
    def __init__(self, bench, stop):
        self.vdd = bench.vdd
        session = bench.session
        self.time = session.vector("time")
        if self.time[-1] < stop * 0.999:
            raise SimulationError(f"run stopped at {self.time[-1]:.4g} s of {stop:.4g} s")
        self.nodes = {pin: session.vector(pin.lower()) for pin in bench.cell.inputs + bench.outputs}
        self.supply = -session.vector("vvdd#branch")
        self.sources = {pin: -session.vector(f"v{pin.lower()}#branch") for pin in bench.cell.inputs}

    def cross(self, pin, share, rising, after, before=None):
        return measure.crossing(self.time, self.nodes[pin], share * self.vdd, rising, after, before)

    def slew(self, pin, rising, after, before=None):
        return measure.transition(self.time, self.nodes[pin], LOWER * self.vdd, UPPER * self.vdd,
                                  rising, after, before)

    def supply_charge(self, start, end):
        return measure.integral(self.time, self.supply, start, end)

    def source_charge(self, pin, start, end):
        return measure.integral(self.time, self.sources[pin], start, end)

    def supply_current(self, start, end):
        return measure.mean(self.time, self.supply, start, end)

    def level(self, pin, at):
        return float(np.interp(at, self.time, self.nodes[pin])) / self.vdd

    def holds(self, pin, value, start, end, tolerance=0.1):
        """Pin within tolerance (share of VDD) of its rail over [start, end]."""
        return measure.settled(self.time, self.nodes[pin] / self.vdd, 1.0 if value else 0.0,
                               tolerance, start, end)

"""Measurements of one cell at one corner, in Liberty units (ns, pF, pJ, pW)."""

import itertools
import math

from . import functions, measure
from .bench import COARSE_STEP, LOWER, MAX_STEP, UPPER, Wave, full_ramp

NS, PF = 1e-9, 1e-12
PUSHOUT = 1.1           # a constraint holds while the delay grows by at most 10%
RESOLUTION = 1e-12      # bisection step, or RELATIVE of the edge where that is more
RELATIVE = 0.02
DATA_SLEW = 0.04        # ns, data edges that are not the variable
START = 0.3e-9
CAPTURE = 3e-9         # open phase that sets the state
DATA_MOVE = 2e-9       # data move after the capture, into the held state
HELD_SETTLE = 5e-9     # held nodes are read this long after the data move
LEAKAGE_WINDOW = 1e-9
RAIL_SHARE = 0.25      # a held node lies within this share of VDD of its rail
SETTLE_STOPS = tuple(200e-9 * 4 ** k for k in range(5))   # to 51.2 us
SETTLE_STEPS = 200
SETTLED = 0.01         # the last tenths of two settled runs agree within this share
SETTLED_FLOOR = 1e-14  # or within this many watts
HINT_STEP = 4e-12       # first step out from a neighbouring grid point's edge, unless given
EDGE_GUARD = 0.05e-9
LEVEL_STEP = 100e-12    # step limit of hold runs at a cell's clock_level


class CharError(Exception):
    pass


def _table(index_1, index_2, values, scale):
    table = {"index_1": list(index_1), "values": [[v * scale for v in row] for row in values]}
    if index_2 is not None:
        table["index_2"] = list(index_2)
    return table


def picowatts(name, power):
    """A static power in pW, which no passive state can give below zero."""
    if not power >= 0:
        raise CharError(f"{name}: static power reads {power / 1e-12:.4g} pW")
    return power / 1e-12


def settled_power(name, run):
    """Mean static power over the last tenth of a run, the runs four times longer each until the
    last tenths of two of them agree.

    run(stop) gives the mean power over the last and the previous tenth of a run to stop. Two
    tenths of one short run can agree while a slow node is still far from settled, so only two
    runs are compared.
    """
    before = None
    for stop in SETTLE_STOPS:
        last, previous = run(stop)
        if not (math.isfinite(last) and math.isfinite(previous)):
            raise CharError(f"{name}: settling run gave {last}, {previous}")
        if before is not None and abs(last - before) <= max(SETTLED * abs(last), SETTLED_FLOOR):
            return last
        before = last
    raise CharError(f"{name}: static power has not settled within {SETTLE_STOPS[-1] / NS:g} ns")


def rails(name, volts, vdd):
    """Rail (volts) of each held node from its level in a run, a node off both rails failing."""
    forced = {}
    for node, level in volts.items():
        if not math.isfinite(level):
            raise CharError(f"{name}: held node {node} reads {level}")
        share = level / vdd
        if abs(share) > RAIL_SHARE and abs(share - 1) > RAIL_SHARE:
            raise CharError(f"{name}: held node {node} at {level:.3f} V is near neither rail")
        forced[node] = vdd if share > 0.5 else 0.0
    return forced


def _where(pin, kind, rising, clock_slew, data_slew):
    return (f"{pin} {kind} {'rise' if rising else 'fall'} at clock slew {clock_slew:g} ns, "
            f"data slew {data_slew:g} ns")


def settle_time(load_pf, slew_ns):
    """Time allowed for an output to settle after an edge, in s."""
    return (1.0 + 2 * full_ramp(slew_ns) + 60 * load_pf) * NS


# COMBINATIONAL

def worst_of(figures):
    """Largest value of each figure over several side states."""
    if not figures:
        raise CharError("no side state to take the worst of")
    return {key: max(entry[key] for entry in figures) for key in figures[0]}


def slowest(delays):
    """Pin of the largest delay; a tie goes to the later name."""
    if not delays:
        raise CharError("no pin to choose from")
    return max(delays, key=lambda pin: (delays[pin], pin))


def side_states(function, pin, inputs):
    others = [p for p in inputs if p != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        low = functions.evaluate(function, {**side, pin: 0})
        high = functions.evaluate(function, {**side, pin: 1})
        if low != high:
            states.append((side, "positive_unate" if high else "negative_unate"))
    return states


def _arc_point(bench, pin, output, side, sense, slew, load):
    vdd = bench.vdd
    ramp = full_ramp(slew) * NS
    settle = settle_time(load, slew)
    rise_at = START + ramp
    fall_at = rise_at + ramp + settle
    stop = fall_at + ramp + settle
    waves = {p: Wave(vdd if v else 0.0) for p, v in side.items()}
    waves[pin] = Wave(0.0).edge(rise_at, vdd, slew * NS).edge(fall_at, 0.0, slew * NS)
    result = bench.run(waves, {output: load * PF}, stop)

    out_rises_first = sense == "positive_unate"
    figures = {}
    # the first window stops short of the second edge, whose first picoseconds would
    # otherwise enter the leakage sample at the sharpest slews
    for edge_at, input_rising, end in ((rise_at, True, fall_at - ramp / 2 - EDGE_GUARD), (fall_at, False, stop)):
        output_rising = input_rising == out_rises_first
        start = edge_at - ramp / 2
        t_in = result.cross(pin, 0.5, input_rising, start - 1e-12)
        t_out = result.cross(output, 0.5, output_rising, start)
        transition = result.slew(output, output_rising, start)
        leak = result.supply_current(end - 0.1 * NS, end)
        energy = vdd * (result.supply_charge(start, end) - leak * (end - start))
        if output_rising:
            energy -= load * PF * vdd * vdd
        key = "rise" if output_rising else "fall"
        figures[f"cell_{key}"] = (t_out - t_in) / NS
        figures[f"{key}_transition"] = transition / NS
        figures[f"{key}_power"] = energy / PF   # pJ
        charge = result.source_charge(pin, start, end)
        figures["rise_capacitance" if input_rising else "fall_capacitance"] = abs(charge) / vdd / PF
    return figures


def combinational(bench, cell, grid, progress=None):
    pins = []
    capacitance = {p: [] for p in cell.inputs}
    for output, function in cell.outputs.items():
        timings, powers = [], []
        for pin in functions.pins(function):
            states = side_states(function, pin, cell.inputs)
            if not states:
                continue
            sense = states[0][1]
            if any(s != sense for _, s in states):
                raise CharError(f"{cell.name}: {pin} to {output} is non-unate, not handled yet")
            grid_figures = {}
            for i, slew in enumerate(grid.slew):
                for j, load in enumerate(grid.load):
                    grid_figures[i, j] = worst_of([_arc_point(bench, pin, output, side, sense, slew, load)
                                                   for side, _ in states])
            middle = grid_figures[len(grid.slew) // 2, 0]
            capacitance[pin].append((middle["rise_capacitance"], middle["fall_capacitance"]))

            def table(key):
                return _table(grid.slew, grid.load,
                              [[grid_figures[i, j][key] for j in range(len(grid.load))]
                               for i in range(len(grid.slew))], 1.0)

            timings.append({
                "related_pin": pin, "timing_sense": sense, "timing_type": "combinational",
                "tables": {key: table(key) for key in
                           ("cell_rise", "rise_transition", "cell_fall", "fall_transition")},
            })
            powers.append({"related_pin": pin, "template": "power",
                           "tables": {"rise_power": table("rise_power"), "fall_power": table("fall_power")}})
        pins.append({"name": output, "direction": "output", "function": function,
                     "max_capacitance": grid.load[-1], "timings": timings, "powers": powers})
    for pin in cell.inputs:
        if not capacitance[pin]:
            raise CharError(f"{cell.name}: input {pin} reaches no output")
        rise = max(c[0] for c in capacitance[pin])
        fall = max(c[1] for c in capacitance[pin])
        pins.append({"name": pin, "direction": "input", "capacitance": (rise + fall) / 2,
                     "rise_capacitance": rise, "fall_capacitance": fall,
                     "max_transition": grid.data_max_transition})
    return pins


def combinational_leakage(bench, cell):
    states = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        levels = dict(zip(cell.inputs, values))
        power, _ = bench.operating_point(levels)
        full = dict(levels)
        for output, function in cell.outputs.items():
            full[output] = int(functions.evaluate(function, levels))
        # a cell without inputs has one state, which needs no when
        states.append({"when": functions.minterm(full) if levels else None, "value": power / 1e-12})
    return states


# REGISTERS AND DYNAMIC BLOCKS

class Register:
    """A cell whose output takes next_state at its opening clock edge."""

    def __init__(self, bench, cell, grid):
        self.bench, self.cell, self.grid = bench, cell, grid
        self.vdd = bench.vdd
        self.open_level = 1 if cell.opens == "rise" else 0
        self.sides = {}
        for pin in cell.data:
            states = side_states(cell.next_state, pin, cell.data)
            if not states:
                raise CharError(f"{cell.name}: next_state does not depend on {pin}")
            self.sides[pin] = states[0][0]

    # STATES
    def state(self, pin, value):
        return {**self.sides[pin], pin: value}

    def out(self, levels):
        return int(functions.evaluate(self.cell.next_state, levels))

    def quiet(self, pin):
        """Value of pin in the state where every data pin sits at its side value."""
        others = [p for p in self.cell.data if p != pin]
        return self.sides[others[0]][pin] if others else 0

    # SIMULATION
    def simulate(self, openings, widths, data, initial, clock_slew, load, stop, max_step=COARSE_STEP):
        vdd, cell = self.vdd, self.cell
        closed = 1 - self.open_level
        clock = Wave(vdd * closed)
        for when, width in zip(openings, widths):
            clock.edge(when, vdd * self.open_level, clock_slew * NS)
            if when + width + full_ramp(clock_slew) * NS / 2 < stop:
                clock.edge(when + width, vdd * closed, clock_slew * NS)
        waves = {pin: Wave(vdd * initial.get(pin, 0)) for pin in cell.data}
        for when, pin, value, slew in sorted(data):
            waves[pin].edge(when, vdd * value, slew * NS)
        waves[cell.clock] = clock
        if cell.enable:
            waves[cell.enable] = Wave(vdd)
        return self.bench.run(waves, {cell.output: load * PF}, stop, max_step)

    def clock_cross(self, result, near, opening=True):
        rising = (self.cell.opens == "rise") == opening
        return result.cross(self.cell.clock, 0.5, rising, near - 0.5 * NS)

    def output_delay(self, result, t_open, value):
        t_clock = self.clock_cross(result, t_open)
        return result.cross(self.cell.output, 0.5, bool(value), t_clock - 0.2 * NS) - t_clock

    def slowest_pin(self, slew, load):
        """Data pin whose output change is slowest at one grid point."""
        if len(self.cell.data) == 1:
            return self.cell.data[0]
        delays = {}
        for pin in self.cell.data:
            figures = self.arc_point(pin, slew, load)
            delays[pin] = max(figures["cell_rise"], figures["cell_fall"])
        return slowest(delays)

    # CLOCK TO OUTPUT
    def arc_point(self, pin, slew, load):
        vdd, cell = self.vdd, self.cell
        half = settle_time(load, slew)
        ramp = full_ramp(slew) * NS
        first = START + ramp
        openings = [first, first + 2 * half, first + 4 * half]
        start_value = self.quiet(pin)
        # a dynamic block's inputs move on its closing edges, the earliest move that the
        # pipeline allows; a flip-flop's data move halfway through the closed phase
        move = half if cell.dynamic else 1.5 * half
        data = [(first + move, pin, 1 - start_value, DATA_SLEW),
                (first + 2 * half + move, pin, start_value, DATA_SLEW)]
        stop = first + (5 if cell.dynamic else 6) * half
        result = self.simulate(openings, [half] * 3, data, self.state(pin, start_value), slew, load, stop,
                               MAX_STEP)
        figures = {}
        for k, new_value in ((1, 1 - start_value), (2, start_value)):
            t_open = openings[k]
            value = self.out(self.state(pin, new_value))
            key = "rise" if value else "fall"
            delay = self.output_delay(result, t_open, value)
            # a flip-flop finishes its capture on the closing edge, so its window runs on to
            # the data move; a dynamic block's precharge is its CLK pin's, so its window is
            # the open phase
            window = half - ramp / 2 if cell.dynamic else move - full_ramp(DATA_SLEW) * NS / 2
            begin, end = t_open - ramp / 2, t_open + window
            leak = result.supply_current(end - 0.1 * NS, end)
            energy = vdd * (result.supply_charge(begin, end) - leak * (end - begin))
            if value:
                energy -= load * PF * vdd * vdd
            figures[f"cell_{key}"] = delay / NS
            figures[f"{key}_transition"] = result.slew(cell.output, bool(value), t_open - 0.2 * NS) / NS
            figures[f"{key}_power"] = energy / PF
        return figures

    def clock_arcs(self, pin):
        grid = self.grid
        points = {(i, j): self.arc_point(pin, slew, load)
                  for i, slew in enumerate(grid.clock_slew) for j, load in enumerate(grid.load)}

        def table(key):
            return _table(grid.clock_slew, grid.load,
                          [[points[i, j][key] for j in range(len(grid.load))]
                           for i in range(len(grid.clock_slew))], 1.0)

        timing = {"related_pin": self.cell.clock, "timing_sense": "non_unate",
                  "timing_type": "rising_edge" if self.cell.opens == "rise" else "falling_edge",
                  "tables": {key: table(key) for key in
                             ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}}
        power = {"related_pin": self.cell.clock, "template": "clock_output_power",
                 "tables": {"rise_power": table("rise_power"), "fall_power": table("fall_power")}}
        return timing, power

    # CLOCK PIN WITH THE OUTPUT STEADY
    def clock_power(self, pin):
        vdd, cell, grid = self.vdd, self.cell, self.grid
        load = grid.load[1]
        powers, capacitance = [], {"rise": [], "fall": []}
        for value in (0, 1):
            levels = self.state(pin, value)
            steady = self.out(levels)
            rise, fall = [], []
            for slew in grid.clock_slew:
                half = settle_time(load, slew)
                ramp = full_ramp(slew) * NS
                first = START + ramp
                openings = [first, first + 2 * half, first + 4 * half]
                stop = first + 6 * half
                result = self.simulate(openings, [half] * 3, [], levels, slew, load, stop)
                windows = {"open": (openings[2] - ramp / 2, openings[2] + half - ramp / 2),
                           "close": (openings[2] + half - ramp / 2, openings[2] + 2 * half - ramp / 2)}
                energy = {}
                for phase, (begin, end) in windows.items():
                    leak = result.supply_current(end - 0.1 * NS, end)
                    energy[phase] = vdd * (result.supply_charge(begin, end) - leak * (end - begin)) / PF
                    charge = abs(result.source_charge(cell.clock, begin, begin + ramp + 0.2 * NS)) / vdd / PF
                    clock_rises = (phase == "open") == (cell.opens == "rise")
                    capacitance["rise" if clock_rises else "fall"].append(charge)
                rising_phase = "open" if cell.opens == "rise" else "close"
                falling_phase = "close" if cell.opens == "rise" else "open"
                rise.append(energy[rising_phase])
                fall.append(energy[falling_phase])
            powers.append({"when": self.steady_when(levels, steady), "template": "clock_power", "tables": {
                "rise_power": {"index_1": list(grid.clock_slew), "values": [rise]},
                "fall_power": {"index_1": list(grid.clock_slew), "values": [fall]}}})
        return powers, max(capacitance["rise"]), max(capacitance["fall"])

    def steady_when(self, levels, steady):
        """when-string of a clock pin group with the output steady.

        A flip-flop's state is its data and output. A dynamic block pays its precharge whenever
        its function is true, whichever input makes it so, so its two groups name the function
        and its complement. A group on the function and the output together was weighted by
        OpenSTA with both probabilities multiplied, which halved the clock energy at a duty of 0.5.
        """
        if not self.cell.dynamic:
            return functions.minterm({**levels, self.cell.output: steady})
        return self.cell.next_state if steady else f"!({self.cell.next_state})"

    # DATA PINS
    def data_power(self, pin):
        if self.cell.dynamic:
            return self._dynamic_data_power(pin)
        vdd, cell = self.vdd, self.cell
        powers, rise_caps, fall_caps = [], [], []
        ramp = full_ramp(DATA_SLEW) * NS
        for level in (0, 1):
            settle = settle_time(self.grid.load[1], DATA_SLEW)
            rise_at = START + ramp
            fall_at = rise_at + settle
            stop = fall_at + settle
            waves = {p: Wave(vdd * v) for p, v in self.sides[pin].items()}
            waves[pin] = Wave(0.0).edge(rise_at, vdd, DATA_SLEW * NS).edge(fall_at, 0.0, DATA_SLEW * NS)
            waves[cell.clock] = Wave(vdd * level)
            result = self.bench.run(waves, {cell.output: self.grid.load[1] * PF}, stop, COARSE_STEP)
            energy = {}
            for key, at, end in (("rise", rise_at, fall_at - ramp / 2), ("fall", fall_at, stop)):
                begin = at - ramp / 2
                leak = result.supply_current(end - 0.1 * NS, end)
                energy[key] = vdd * (result.supply_charge(begin, end) - leak * (end - begin)) / PF
                charge = abs(result.source_charge(pin, begin, end)) / vdd / PF
                (rise_caps if key == "rise" else fall_caps).append(charge)
            clock_name = cell.clock if level else f"!{cell.clock}"
            powers.append({"when": clock_name, "template": None, "tables": {
                "rise_power": {"values": [[energy["rise"]]]}, "fall_power": {"values": [[energy["fall"]]]}}})
        return powers, max(rise_caps), max(fall_caps)

    def _dynamic_data_power(self, pin):
        """Input moves centred on the closing edge, each window running through the closed phase.

        A move on the closing edge overlaps the end of evaluation, and the fall follows a cycle
        in which the input discharged the block, so both windows hold precharge energy.
        """
        vdd, cell = self.vdd, self.cell
        load = self.grid.load[1]
        half = settle_time(load, DATA_SLEW)
        ramp = full_ramp(DATA_SLEW) * NS
        first = START + ramp
        openings = [first, first + 2 * half, first + 4 * half]
        quiet = self.quiet(pin)
        data = [(first + half, pin, 1 - quiet, DATA_SLEW), (first + 3 * half, pin, quiet, DATA_SLEW)]
        stop = first + 4 * half
        result = self.simulate(openings, [half] * 3, data, self.state(pin, quiet), DATA_SLEW, load, stop)
        energy, capacitance = {}, {}
        for k, value in ((1, 1 - quiet), (3, quiet)):
            begin, end = first + k * half - ramp / 2, first + (k + 1) * half - ramp / 2
            leak = result.supply_current(end - 0.1 * NS, end)
            key = "rise" if value else "fall"
            energy[key] = vdd * (result.supply_charge(begin, end) - leak * (end - begin)) / PF
            capacitance[key] = abs(result.source_charge(pin, begin, begin + ramp + 0.2 * NS)) / vdd / PF
        # inputs move only while the block is closed, so the one group holds every legal move
        powers = [{"when": None, "template": None, "tables": {
            "rise_power": {"values": [[energy["rise"]]]}, "fall_power": {"values": [[energy["fall"]]]}}}]
        return powers, capacitance["rise"], capacitance["fall"]

    # CONSTRAINTS
    def _search(self, passes, good, bad, hint, step, where, floor=None):
        """Edge between the range ends good and bad at one grid point, on the passing side.

        hint and step (ns) start the search near a neighbouring grid point's edge. The passing
        end runs first, so that the reference delay comes from data far from the edge. A
        dynamic cell's constraints are floored at zero, so a pass at the floor ends the search.
        """
        name = f"{self.cell.name}: {where}"
        if not passes(good):
            raise CharError(f"{name}: no edge in range, the passing end {good / NS:.4g} ns fails")
        bad_known = False
        if floor is not None:
            if passes(floor):
                return floor
            bad, bad_known = floor, True
        try:
            # a neighbour at the floor says nothing of where an edge above it lies
            if hint is not None and (floor is None or hint * NS > floor):
                first_step = HINT_STEP if step is None else step * NS
                return measure.bracketed(passes, good, bad, hint * NS, first_step, RESOLUTION, bad_known=bad_known,
                                         relative=RELATIVE)
            if not bad_known and passes(bad):
                raise CharError(f"{name}: no edge in range, the failing end {bad / NS:.4g} ns passes")
            return measure.bisect(passes, good, bad, RESOLUTION, known=True, relative=RELATIVE)
        except measure.MeasureError as error:
            raise CharError(f"{name}: {error}") from error

    def _judge(self, result, t_open, value, reference, hold_until):
        try:
            delay = self.output_delay(result, t_open, value)
        except measure.MeasureError:
            return False, None
        if reference is not None and delay > PUSHOUT * reference:
            return False, delay
        t_settled = t_open + 1.5 * delay + 0.1 * NS
        return result.holds(self.cell.output, value, t_settled, hold_until), delay

    def hold_step(self):
        """Step limit of a hold run."""
        return LEVEL_STEP if self.cell.clock_level else COARSE_STEP

    def _frame(self, clock_slew, data_slew, held=False):
        """Load, settle time, first opening, both openings, clock levels and stop of a constraint run.

        The first cycle sets the state with levels of the settle time. From the second opening
        on the clock holds level where held (hold runs), else the settle time, and the run stops
        where the next opening would start.
        """
        load = self.grid.load[1]
        half = settle_time(load, max(clock_slew, data_slew))
        ramp = full_ramp(max(clock_slew, data_slew)) * NS
        first = START + ramp
        level = self.cell.clock_level * NS if held and self.cell.clock_level else half
        openings = [first, first + 2 * half]
        return load, half, first, openings, [half, level], openings[1] + 2 * level - ramp

    def setup(self, pin, rising, clock_slew, data_slew, hint=None, step=None):
        load, half, first, openings, widths, stop = self._frame(clock_slew, data_slew)
        new = 1 if rising else 0
        expected = self.out(self.state(pin, new))
        if expected == self.out(self.state(pin, 1 - new)):
            raise CharError(f"{self.cell.name}: {pin} does not move the output")
        reference = [None]

        def passes(setup_time):
            data = [(openings[1] - setup_time, pin, new, data_slew)]
            result = self.simulate(openings, widths, data, self.state(pin, 1 - new), clock_slew, load, stop)
            ok, delay = self._judge(result, openings[1], expected, reference[0], stop)
            if reference[0] is None and ok:
                reference[0] = delay
            return ok

        where = _where(pin, "setup", rising, clock_slew, data_slew)
        return self._search(passes, 0.45 * half, -0.4 * half, hint, step, where, self._floor()) / NS

    def hold(self, pin, rising, clock_slew, data_slew, hint=None, step=None):
        """Least time after the edge (the closing edge for a dynamic cell) at which data may move."""
        load, half, first, openings, widths, stop = self._frame(clock_slew, data_slew, held=True)
        moved = 1 if rising else 0
        kept = 1 - moved
        expected = self.out(self.state(pin, kept))
        edge = openings[1] + (half if self.cell.dynamic else 0.0)
        reference = [None]

        def passes(hold_time):
            data = [(first + 1.2 * half, pin, kept, DATA_SLEW), (edge + hold_time, pin, moved, data_slew)]
            result = self.simulate(openings, widths, data, self.state(pin, moved), clock_slew, load, stop,
                                   self.hold_step())
            ok, delay = self._judge(result, openings[1], expected, reference[0], stop)
            if reference[0] is None and ok:
                reference[0] = delay
            return ok

        where = _where(pin, "hold", rising, clock_slew, data_slew)
        return self._search(passes, 0.45 * half, -0.4 * half, hint, step, where, self._floor()) / NS

    def _floor(self):
        return 0.0 if self.cell.dynamic else None

    def pulse_width(self, pin, open_phase, clock_slew, hint=None, step=None):
        """Least width of the open (or closed) clock level, 50% to 50%, over every legal data move.

        hint and step (ns) start the search near a neighbouring clock slew's width.
        """
        load = self.grid.load[1]
        half = settle_time(load, clock_slew)
        ramp = full_ramp(clock_slew) * NS
        first = START + ramp
        floor = ramp + 2 * RESOLUTION
        worst = floor
        for start_value in (0, 1):
            new = 1 - start_value
            if self.cell.dynamic and not open_phase and start_value == self.quiet(pin):
                continue  # data may make only the quiet move while the block is open
            expected = self.out(self.state(pin, new))
            reference = [None]

            def passes(width):
                if open_phase:
                    openings, widths = [first, first + 2 * half], [half, width]
                    data = [(first + 1.5 * half, pin, new, DATA_SLEW)]
                    stop = first + 4 * half - ramp
                    t_open = openings[1]
                else:
                    openings, widths = [first, first + half + width], [half, half]
                    data = [(first + 0.5 * half, pin, new, DATA_SLEW)]
                    stop = openings[1] + half - ramp
                    t_open = openings[1]
                result = self.simulate(openings, widths, data, self.state(pin, start_value),
                                       clock_slew, load, stop)
                ok, delay = self._judge(result, t_open, expected, reference[0], stop)
                if reference[0] is None and ok:
                    reference[0] = delay
                return ok

            if not passes(half):
                raise CharError(f"{self.cell.name}: fails with a clock level of {half / NS:.3g} ns")
            # a width that passes the worst so far leaves that worst standing
            if passes(worst):
                continue
            level = "open" if open_phase else "closed"
            where = f"{pin} from {start_value}, {level} level at clock slew {clock_slew:g} ns"
            # the other data move's edge at this slew is the closest start there is
            if worst > floor:
                start, first_step = worst, HINT_STEP
            else:
                start = None if hint is None else hint * NS
                first_step = HINT_STEP if step is None else step * NS
            try:
                if start is None:
                    found = measure.bisect(passes, half, worst, RESOLUTION, known=True, relative=RELATIVE)
                else:
                    found = measure.bracketed(passes, half, worst, start, first_step, RESOLUTION,
                                              bad_known=True, relative=RELATIVE)
            except measure.MeasureError as error:
                raise CharError(f"{self.cell.name}: {where}: {error}") from error
            worst = max(worst, found)
        return worst / NS

    # LEAKAGE
    def leakage(self, pin):
        """Static power at the DC operating point of each clock, data and output state.

        Where the operating point settles to the other output, the state lives only on held
        inner nodes. The state is then captured in a transient, each held node is pinned to the
        rail it holds by a source of its own, and the figure is the power of every source at
        the operating point. Held nodes that still move would otherwise add their displacement
        current, which read below zero. A transient of the pinned state settled from zero node
        volts gives the second figure of each such state.
        """
        vdd, cell = self.vdd, self.cell
        load = self.grid.load[1]
        first = START + full_ramp(0.1) * NS
        states = []
        for clock_level in (0, 1):
            for output in (0, 1):
                data_values = (0, 1) if not cell.dynamic else (None,)
                for data_value in data_values:
                    if cell.dynamic:
                        captured = next(self.state(pin, v) for v in (0, 1) if self.out(self.state(pin, v)) == output)
                        held = captured
                    else:
                        captured = self.state(pin, output)
                        held = self.state(pin, data_value)
                    if clock_level == self.open_level:
                        moved_at = first + DATA_MOVE
                        openings, widths = [first], [2 * HELD_SETTLE + CAPTURE]
                    else:
                        moved_at = first + CAPTURE + DATA_MOVE
                        openings, widths = [first], [CAPTURE]
                    stop = moved_at + HELD_SETTLE
                    changes = [(moved_at, pin, held[pin], DATA_SLEW)] if held != captured else []
                    levels = {cell.clock: clock_level, **held}
                    when = functions.minterm({cell.clock: clock_level, **held, cell.output: output})
                    entry = {"when": when}
                    power, kept = self.bench.operating_point(levels, cell.output)
                    if kept != output:
                        result = self.simulate(openings, widths, changes, captured, 0.1, load, stop)
                        name = f"{cell.name}: state {when}"
                        if not result.holds(cell.output, output, stop - LEAKAGE_WINDOW, stop):
                            raise CharError(f"{name}: output does not hold {output}")
                        forced = self.held_rails(name, stop)
                        power, second = self.bench.forced_power(levels, forced,
                                                                lambda run: settled_power(name, run), SETTLE_STEPS)
                        entry["second"] = second / 1e-12
                    entry["value"] = picowatts(f"{cell.name}: state {when}", power)
                    states.append(entry)
        return states

    def held_rails(self, name, at):
        """Rail (volts) of each held inner node at a time of the last run, a node off both rails failing."""
        return rails(name, {node: self.bench.inner_level(node, at) for node in self.cell.held}, self.vdd)


# LATCHES

class Latch(Register):
    """A static latch, transparent while its clock is at the open level, whose output is driven
    while its enable is 1 and floats while it is 0. Every run but those of the enable holds it at 1."""

    def __init__(self, bench, cell, grid):
        super().__init__(bench, cell, grid)
        self.closed_level = 1 - self.open_level

    def clock_name(self, level):
        return self.cell.clock if level else f"!{self.cell.clock}"

    # THROUGH THE OPEN LATCH
    def transparent_arcs(self):
        cell, grid = self.cell, self.grid
        timings, powers, capacitance = [], [], {}
        for pin in cell.data:
            states = side_states(cell.next_state, pin, cell.data)
            side, sense = states[0]
            side = {**side, cell.clock: self.open_level, cell.enable: 1}
            points = {(i, j): _arc_point(self.bench, pin, cell.output, side, sense, slew, load)
                      for i, slew in enumerate(grid.slew) for j, load in enumerate(grid.load)}
            middle = points[len(grid.slew) // 2, 0]
            capacitance[pin] = (middle["rise_capacitance"], middle["fall_capacitance"])

            def table(key):
                return _table(grid.slew, grid.load, [[points[i, j][key] for j in range(len(grid.load))]
                                                     for i in range(len(grid.slew))], 1.0)

            timings.append({"related_pin": pin, "timing_sense": sense, "timing_type": "combinational",
                            "tables": {key: table(key) for key in
                                       ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}})
            powers.append({"related_pin": pin, "template": "power",
                           "tables": {"rise_power": table("rise_power"), "fall_power": table("fall_power")}})
        return timings, powers, capacitance

    # CONSTRAINTS TO THE CLOSING EDGE
    def _closing_frame(self, clock_slew, data_slew):
        """Load, settle time, closing edge and stop of a constraint run."""
        load = self.grid.load[1]
        half = settle_time(load, max(clock_slew, data_slew))
        closing = START + full_ramp(max(clock_slew, data_slew)) * NS + 0.5 * half
        return load, half, closing, closing + half

    def _closing_run(self, closing, data, initial, clock_slew, load, stop):
        """A run that starts with the latch open, so the operating point stores the data, and closes it once."""
        vdd, cell = self.vdd, self.cell
        waves = {pin: Wave(vdd * initial.get(pin, 0)) for pin in cell.data}
        for when, pin, value, slew in sorted(data):
            waves[pin].edge(when, vdd * value, slew * NS)
        waves[cell.clock] = Wave(vdd * self.open_level).edge(closing, vdd * self.closed_level, clock_slew * NS)
        waves[cell.enable] = Wave(vdd)
        return self.bench.run(waves, {cell.output: load * PF}, stop, COARSE_STEP)

    def setup(self, pin, rising, clock_slew, data_slew, hint=None, step=None):
        """Least time before the closing edge at which data may move and still be stored, the
        output following it within PUSHOUT of its delay from a move far from the edge."""
        cell = self.cell
        load, half, closing, stop = self._closing_frame(clock_slew, data_slew)
        new = 1 if rising else 0
        expected = self.out(self.state(pin, new))
        if expected == self.out(self.state(pin, 1 - new)):
            raise CharError(f"{cell.name}: {pin} does not move the output")
        reference = [None]

        def passes(setup_time):
            moved = closing - setup_time
            result = self._closing_run(closing, [(moved, pin, new, data_slew)], self.state(pin, 1 - new),
                                       clock_slew, load, stop)
            try:
                t_data = result.cross(pin, 0.5, rising, moved - full_ramp(data_slew) * NS)
                delay = result.cross(cell.output, 0.5, bool(expected), t_data - 0.2 * NS) - t_data
            except measure.MeasureError:
                return False
            settled = t_data + 1.5 * delay + 0.1 * NS
            if settled > stop - 0.1 * NS or (reference[0] is not None and delay > PUSHOUT * reference[0]):
                return False
            ok = result.holds(cell.output, expected, settled, stop)
            if reference[0] is None and ok:
                reference[0] = delay
            return ok

        where = _where(pin, "setup", rising, clock_slew, data_slew)
        return self._search(passes, 0.45 * half, -0.4 * half, hint, step, where) / NS

    def hold(self, pin, rising, clock_slew, data_slew, hint=None, step=None):
        """Least time after the closing edge at which data may move with the stored output held
        within 10% of its rail to the end of the run."""
        cell = self.cell
        load, half, closing, stop = self._closing_frame(clock_slew, data_slew)
        moved = 1 if rising else 0
        kept = 1 - moved
        expected = self.out(self.state(pin, kept))

        def passes(hold_time):
            move = closing + hold_time
            result = self._closing_run(closing, [(move, pin, moved, data_slew)], self.state(pin, kept),
                                       clock_slew, load, stop)
            return result.holds(cell.output, expected, min(closing, move - full_ramp(data_slew) * NS / 2), stop)

        where = _where(pin, "hold", rising, clock_slew, data_slew)
        return self._search(passes, 0.45 * half, -0.4 * half, hint, step, where) / NS

    # DATA PINS
    def data_power(self, pin):
        """Energy of data moves while the latch is closed, the larger over both stored values, and
        while it is open with the output floating. A move through the open latch onto a driven output
        is its arc's.

        Each run starts with the latch open, so the operating point stores the data, and a closed run
        shuts it before the data move, because a closed latch at an operating point may store either."""
        vdd, cell = self.vdd, self.cell
        load = self.grid.load[1]
        ramp = full_ramp(DATA_SLEW) * NS
        settle = settle_time(load, DATA_SLEW)
        first = START + 0.5 * NS
        second = first + settle
        stop = second + settle
        cases = [(self.closed_level, 1, value, self.clock_name(self.closed_level)) for value in (0, 1)]
        cases.append((self.open_level, 0, 0, f"{self.clock_name(self.open_level)}&!{cell.enable}"))
        energy, rise_caps, fall_caps = {}, [], []
        for clock_level, enable, stored, when in cases:
            waves = {p: Wave(vdd * v) for p, v in self.sides[pin].items()}
            waves[pin] = Wave(vdd * stored).edge(first, vdd * (1 - stored), DATA_SLEW * NS).edge(
                second, vdd * stored, DATA_SLEW * NS)
            waves[cell.clock] = Wave(vdd * self.open_level)
            if clock_level != self.open_level:
                waves[cell.clock].edge(START, vdd * clock_level, DATA_SLEW * NS)
            waves[cell.enable] = Wave(vdd * enable)
            result = self.bench.run(waves, {cell.output: load * PF}, stop, COARSE_STEP)
            for at, end, rising in ((first, second - ramp / 2, not stored), (second, stop, bool(stored))):
                begin = at - ramp / 2
                key = "rise" if rising else "fall"
                energy.setdefault(when, {}).setdefault(key, []).append(self._energy(result, begin, end))
                charge = abs(result.source_charge(pin, begin, end)) / vdd / PF
                (rise_caps if rising else fall_caps).append(charge)
        powers = [{"when": when, "template": None, "tables": {
            "rise_power": {"values": [[max(found["rise"])]]}, "fall_power": {"values": [[max(found["fall"])]]}}}
            for when, found in energy.items()]
        return powers, max(rise_caps), max(fall_caps)

    # ENABLE
    def _stored(self, pin, value):
        """Data levels that store value."""
        return next(self.state(pin, v) for v in (0, 1) if self.out(self.state(pin, v)) == value)

    def enable_run(self, pin, value, slew, load, settled=True):
        """The enable rising and falling again with the latch open on data that store value. Run
        within bench.preset, which sets where the floating output starts.

        Returns the result and the windows of both edges, each to the start of the next. The
        falling edge's window settles for its energy, or, where only the driver's release is
        timed (settled false), ends 0.5 ns after the ramp."""
        vdd, cell = self.vdd, self.cell
        ramp = full_ramp(slew) * NS
        rise_at = START + ramp
        fall_at = rise_at + settle_time(load, slew)
        stop = fall_at + (settle_time(0.0, slew) if settled else ramp / 2 + 0.5 * NS)
        waves = {p: Wave(vdd * v) for p, v in self._stored(pin, value).items()}
        waves[cell.clock] = Wave(vdd * self.open_level)
        waves[cell.enable] = Wave(0.0).edge(rise_at, vdd, slew * NS).edge(fall_at, 0.0, slew * NS)
        result = self.bench.run(waves, {cell.output: load * PF}, stop)
        windows = {"rise": (rise_at - ramp / 2, fall_at - ramp / 2 - EDGE_GUARD), "fall": (fall_at - ramp / 2, stop)}
        return result, windows

    def _energy(self, result, begin, end):
        leak = result.supply_current(end - 0.1 * NS, end)
        return self.vdd * (result.supply_charge(begin, end) - leak * (end - begin)) / PF

    def enable_point(self, pin, value, slew, load):
        """Delay, transition and energy of the output leaving the other rail for value as the enable
        rises, and the release of its driver as the enable falls again."""
        cell, vdd = self.cell, self.vdd
        result, windows = self.enable_run(pin, value, slew, load, settled=False)
        where = f"{cell.name}: {cell.enable} at slew {slew:g} ns, load {load:g} pF, {value} stored"
        begin, end = windows["rise"]
        t_on = result.cross(cell.enable, 0.5, True, begin - 1e-12)
        energy = self._energy(result, begin, end)
        if value:
            energy -= load * vdd * vdd
        key = "rise" if value else "fall"
        figures = {f"enable_{key}": (result.cross(cell.output, 0.5, bool(value), begin) - t_on) / NS,
                   f"enable_{key}_transition": result.slew(cell.output, bool(value), begin) / NS,
                   f"enable_{key}_power": energy}

        # the released output keeps its level, so the delay and transition are those of the
        # driver's own gate turning it off
        begin, end = windows["fall"]
        if not result.holds(cell.output, value, end - 0.1 * NS, end):
            raise CharError(f"{where}: the output leaves {value} after the enable falls")
        t_off = result.cross(cell.enable, 0.5, False, begin - 1e-12)
        gate = self.bench.wave(cell.drivers[value])
        key = "fall" if value else "rise"
        figures[f"disable_{key}"] = (measure.crossing(result.time, gate, 0.5 * vdd, bool(value), begin) - t_off) / NS
        figures[f"disable_{key}_transition"] = measure.transition(result.time, gate, LOWER * vdd, UPPER * vdd,
                                                                   bool(value), begin) / NS
        return figures

    def enable_arcs(self, pin):
        """Enable and disable arcs and their energy on the grid, and the enable pin's own energy with
        the output steady and its capacitance, the larger over both stored values."""
        cell, grid, vdd = self.cell, self.grid, self.vdd
        points = {(i, j): {} for i in range(len(grid.slew)) for j in range(len(grid.load))}
        steady = {"rise": [], "fall": [], "rise_capacitance": [], "fall_capacitance": []}
        ramp = full_ramp(DATA_SLEW) * NS
        for start, value in ((0.0, 1), (vdd, 0)):
            with self.bench.preset({cell.output: start}):
                for (i, slew), (j, load) in itertools.product(enumerate(grid.slew), enumerate(grid.load)):
                    points[i, j].update(self.enable_point(pin, value, slew, load))
                result, windows = self.enable_run(pin, 1 - value, DATA_SLEW, grid.load[1])
            for key, (begin, end) in windows.items():
                steady[key].append(self._energy(result, begin, end))
                charge = result.source_charge(cell.enable, begin, begin + ramp + 0.2 * NS)
                steady[f"{key}_capacitance"].append(abs(charge) / vdd / PF)

        def table(key):
            return _table(grid.slew, grid.load, [[points[i, j][key] for j in range(len(grid.load))]
                                                 for i in range(len(grid.slew))], 1.0)

        timings = [
            {"related_pin": cell.enable, "timing_sense": "positive_unate", "timing_type": "three_state_enable",
             "tables": {"cell_rise": table("enable_rise"), "rise_transition": table("enable_rise_transition"),
                        "cell_fall": table("enable_fall"), "fall_transition": table("enable_fall_transition")}},
            {"related_pin": cell.enable, "timing_sense": "negative_unate", "timing_type": "three_state_disable",
             "tables": {"cell_rise": table("disable_rise"), "rise_transition": table("disable_rise_transition"),
                        "cell_fall": table("disable_fall"), "fall_transition": table("disable_fall_transition")}},
        ]
        power = {"related_pin": cell.enable, "template": "power",
                 "tables": {"rise_power": table("enable_rise_power"), "fall_power": table("enable_fall_power")}}
        pin_power = {"when": None, "template": None, "tables": {
            "rise_power": {"values": [[max(steady["rise"])]]}, "fall_power": {"values": [[max(steady["fall"])]]}}}
        return timings, power, pin_power, max(steady["rise_capacitance"]), max(steady["fall_capacitance"])

    def floating_capacitance(self, pin):
        """Rise and fall capacitance of the output with its driver off, as charge over swing, the
        larger over both stored values."""
        cell = self.cell
        charges = []
        for value in (0, 1):
            levels = {**self._stored(pin, value), cell.clock: self.open_level, cell.enable: 0}
            charges.append(self.bench.output_charge(cell.output, levels, DATA_SLEW * NS))
        return tuple(max(abs(c[k]) for c in charges) / self.vdd / PF for k in (0, 1))

    # LEAKAGE
    def leakage(self, pin):
        """Static power at the operating point of each state. With the output driven, the state names
        it. With the output floating and the latch closed, the stored value shows on no pin, so the
        state's figure is the mean over both stored values.

        The open states come first, and their operating points give the rail of each held node
        for each stored value. A closed state whose operating point lands elsewhere has its held
        nodes pinned to those rails by sources of their own. The latch is static, so the pinned
        operating point is the settled state and needs no second figure.
        """
        cell = self.cell
        self.held_rails_of = {}
        states = []
        for enable in (1, 0):
            for clock_level in (self.open_level, self.closed_level):
                for data_value in (0, 1):
                    levels = {**self.state(pin, data_value), cell.clock: clock_level, cell.enable: enable}
                    pins = cell.inputs + ([cell.output] if enable else [])
                    stored = (self.out(levels),) if clock_level == self.open_level else (0, 1)
                    powers = {}
                    for value in stored:
                        named = {**levels, cell.output: value}
                        when = functions.minterm({p: named[p] for p in pins})
                        name = f"{cell.name}: state {when}" + ("" if enable else f", {value} stored")
                        powers[when] = powers.get(when, []) + [picowatts(name, self.stored_power(name, levels, value))]
                    states += [{"when": when, "value": sum(values) / len(values)} for when, values in powers.items()]
        return states

    def stored_power(self, name, levels, value):
        """Static power in W of the input levels with value stored."""
        bench, cell, vdd = self.bench, self.cell, self.vdd
        power, _ = bench.operating_point(levels)
        volts = {node: bench.op_level(node) for node in cell.held}
        if levels[cell.clock] == self.open_level:
            self.held_rails_of[value] = rails(name, volts, vdd)
            return power
        if value not in self.held_rails_of:
            raise CharError(f"{name}: no open state gave the held rails of {value}")
        wanted = self.held_rails_of[value]
        on_rails = all(min(abs(v), abs(v - vdd)) <= RAIL_SHARE * vdd for v in volts.values())
        if on_rails and rails(name, volts, vdd) == wanted:
            return power
        power, _ = bench.forced_power(levels, wanted, lambda run: None, SETTLE_STEPS)
        return power

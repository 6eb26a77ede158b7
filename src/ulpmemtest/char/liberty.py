"""Liberty text of one corner from the measured cells."""

from dataclasses import replace
from pathlib import Path

import jinja2

from .characterise import Latch, Register, combinational, combinational_leakage

TEMPLATES = Path(__file__).parent / "templates"
PULSE_MARGIN, PULSE_MARGIN_NS = 0.03, 0.006
NEAR_STEP, FAR_STEP = 0.004, 0.032


def margin(width):
    """A pulse width with its margin over the bisected edge."""
    return width + max(PULSE_MARGIN * width, PULSE_MARGIN_NS)


def fmt(value):
    text = f"{float(value):.6g}"
    return "0" if text in ("-0", "0") else text


def row(values):
    return ", ".join(fmt(v) for v in values)


def values(table, indent):
    pad = " " * indent
    lines = []
    for key in ("index_1", "index_2"):
        if key in table:
            lines.append(f'{pad}{key} ("{row(table[key])}");')
    rows = table["values"]
    if len(rows) == 1 and len(rows[0]) == 1 and "index_1" not in table:
        lines.append(f'{pad}values ("{fmt(rows[0][0])}");')
        return "\n".join(lines)
    body = ", \\\n".join(f'{pad}  "{row(r)}"' for r in rows)
    lines.append(f"{pad}values ( \\\n{body} \\\n{pad});")
    return "\n".join(lines)


def render(library, corner, grid, cells):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True,
                                     lstrip_blocks=True, undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    environment.globals.update(fmt=fmt, row=row, values=values)
    return environment.get_template("library.lib.j2").render(
        library=library, corner=corner, grid=grid, cells=cells)


def _constraint(name, timing_type, tables):
    return {"related_pin": name, "timing_type": timing_type, "timing_sense": None,
            "template": "constraint", "tables": tables}


def floored(edge):
    """A dynamic block's constraint: zero for an edge at or below zero, else the edge with its margin."""
    return margin(edge) if edge > 0 else 0.0


def predicted(rows, i, j):
    """Start and first step (ns) of the search at point (i, j) of a table filled row by row.

    Four known corners of a square predict to a few picoseconds, one neighbour only to tens,
    and the first point starts at zero.
    """
    if i and j:
        return rows[i - 1][j] + rows[i][j - 1] - rows[i - 1][j - 1], NEAR_STEP
    if j:
        return rows[i][j - 1], FAR_STEP
    if i:
        return rows[i - 1][j], FAR_STEP
    return 0.0, FAR_STEP


def pulse_widths(register, pin, open_phase, clock_slews):
    widths = []
    for slew in clock_slews:
        widths.append(register.pulse_width(pin, open_phase, slew, widths[-1] if widths else None, FAR_STEP))
    return widths


def measure_cell(bench, cell, grid, log=None):
    """Everything the Liberty file holds of one cell."""
    entry = {"name": cell.name, "area": cell.area, "physical": cell.physical, "ff": None, "latch": None,
             "pins": []}
    if cell.physical:
        return entry
    if cell.constant:
        entry["pins"] = [{"name": pin, "direction": "output", "function": function}
                         for pin, function in cell.outputs.items()]
        entry["leakage"] = combinational_leakage(bench, cell)
    elif not cell.sequential:
        if cell.load:
            grid = replace(grid, load=cell.load)
        entry["pins"] = combinational(bench, cell, grid)
        entry["leakage"] = combinational_leakage(bench, cell)
    elif cell.latch:
        entry.update(_latch(bench, cell, grid))
    else:
        entry.update(_register(bench, cell, grid))
    for pin in entry["pins"]:
        pin.setdefault("three_state", None)
        pin.setdefault("timings", [])
        pin.setdefault("powers", [])
        pin.setdefault("clock", False)
        pin.setdefault("function", None)
        pin.setdefault("max_capacitance", None)
        for timing in pin["timings"]:
            timing.setdefault("template", None)
            timing.setdefault("timing_sense", None)
        for power in pin["powers"]:
            power.setdefault("when", None)
            power.setdefault("related_pin", None)
    entry["cell_leakage"] = sum(s["value"] for s in entry["leakage"]) / len(entry["leakage"])
    return entry


def _register(bench, cell, grid):
    register = Register(bench, cell, grid)
    middle_slew = grid.clock_slew[len(grid.clock_slew) // 2]
    slowest = register.slowest_pin(middle_slew, grid.load[1])
    timing, power = register.clock_arcs(slowest)
    output = {"name": cell.output, "direction": "output", "function": "IQ",
              "max_capacitance": grid.load[-1], "timings": [timing], "powers": [power]}

    # clock pin
    clock_powers, clock_rise, clock_fall = register.clock_power(slowest)
    high_is_open = cell.opens == "rise"
    # widths carry 3% and at least 6 ps over the bisected edge, so that a second bench passes them
    open_width = [margin(w) for w in pulse_widths(register, slowest, True, grid.clock_slew)]
    closed_width = [margin(w) for w in pulse_widths(register, slowest, False, grid.clock_slew)]
    width = {"rise_constraint": {"index_1": list(grid.clock_slew),
                                 "values": [open_width if high_is_open else closed_width]},
             "fall_constraint": {"index_1": list(grid.clock_slew),
                                 "values": [closed_width if high_is_open else open_width]}}
    clock = {"name": cell.clock, "direction": "input", "clock": True,
             "capacitance": (clock_rise + clock_fall) / 2, "rise_capacitance": clock_rise,
             "fall_capacitance": clock_fall, "max_transition": grid.clock_max_transition,
             "timings": [{"related_pin": cell.clock, "timing_type": "min_pulse_width",
                          "template": "pulse_width", "tables": width}],
             "powers": clock_powers}

    # constraints on the slowest data pin
    data_slews, clock_slews = grid.constraint_data_slew, grid.constraint_slew
    opening = "rising" if cell.opens == "rise" else "falling"
    closing = "falling" if cell.opens == "rise" else "rising"

    def table(measure, rising):
        rows = []
        for i, data_slew in enumerate(data_slews):
            rows.append([])
            for j, clock_slew in enumerate(clock_slews):
                hint, step = predicted(rows, i, j)
                rows[i].append(measure(slowest, rising, clock_slew, data_slew, hint, step))
        return {"index_1": list(data_slews), "index_2": list(clock_slews), "values": rows}

    setup = {"rise_constraint": table(register.setup, True), "fall_constraint": table(register.setup, False)}
    if cell.dynamic:
        # inputs of a dynamic cell settle before it opens and make their discharging move only
        # after it closes, so neither constraint goes below zero whatever the circuit allows;
        # an edge above zero carries the pulse widths' margin, because the second bench of
        # these constraints failed a setup of ulm_orp8_x1 at the bare edge (delay 1.1005 times)
        for key in setup:
            setup[key]["values"] = [[floored(v) for v in row] for row in setup[key]["values"]]
        moving_rises = register.quiet(slowest) == 0
        key = "rise_constraint" if moving_rises else "fall_constraint"
        hold_table = table(register.hold, moving_rises)
        hold_table["values"] = [[floored(v) for v in row] for row in hold_table["values"]]
        hold = _constraint(cell.clock, f"hold_{closing}", {key: hold_table})
    else:
        hold = _constraint(cell.clock, f"hold_{opening}",
                           {"rise_constraint": table(register.hold, True),
                            "fall_constraint": table(register.hold, False)})
    constraints = [_constraint(cell.clock, f"setup_{opening}", setup), hold]

    data = []
    for pin in cell.data:
        powers, rise, fall = register.data_power(pin)
        data.append({"name": pin, "direction": "input", "capacitance": (rise + fall) / 2,
                     "rise_capacitance": rise, "fall_capacitance": fall,
                     "max_transition": grid.data_max_transition,
                     "timings": [dict(t) for t in constraints], "powers": powers})
    clocked_on = cell.clock if cell.opens == "rise" else f"!{cell.clock}"
    return {"ff": {"clocked_on": clocked_on, "next_state": cell.next_state},
            "pins": [output, clock] + data, "leakage": register.leakage(slowest),
            "slowest": slowest}


def _latch(bench, cell, grid):
    latch = Latch(bench, cell, grid)
    middle_slew = grid.clock_slew[len(grid.clock_slew) // 2]
    slowest = latch.slowest_pin(middle_slew, grid.load[1])

    # output
    through, through_powers, through_caps = latch.transparent_arcs()
    clock_timing, clock_power = latch.clock_arcs(slowest)
    enable_timings, enable_power, enable_pin_power, enable_rise, enable_fall = latch.enable_arcs(slowest)
    rise, fall = latch.floating_capacitance(slowest)
    output = {"name": cell.output, "direction": "output", "function": "IQ", "three_state": f"!{cell.enable}",
              "max_capacitance": grid.load[-1], "capacitance": (rise + fall) / 2, "rise_capacitance": rise,
              "fall_capacitance": fall, "timings": through + [clock_timing] + enable_timings,
              "powers": through_powers + [clock_power, enable_power]}

    # clock pin, whose closed level has no width to keep
    clock_powers, clock_rise, clock_fall = latch.clock_power(slowest)
    open_width = [margin(w) for w in pulse_widths(latch, slowest, True, grid.clock_slew)]
    key = "rise_constraint" if cell.opens == "rise" else "fall_constraint"
    clock = {"name": cell.clock, "direction": "input", "clock": True,
             "capacitance": (clock_rise + clock_fall) / 2, "rise_capacitance": clock_rise,
             "fall_capacitance": clock_fall, "max_transition": grid.clock_max_transition,
             "timings": [{"related_pin": cell.clock, "timing_type": "min_pulse_width", "template": "pulse_width",
                          "tables": {key: {"index_1": list(grid.clock_slew), "values": [open_width]}}}],
             "powers": clock_powers}

    # constraints to the closing edge, on the slowest data pin
    closing = "falling" if cell.opens == "rise" else "rising"

    def table(measure, rising):
        rows = []
        for i, data_slew in enumerate(grid.constraint_data_slew):
            rows.append([])
            for j, clock_slew in enumerate(grid.constraint_slew):
                hint, step = predicted(rows, i, j)
                rows[i].append(measure(slowest, rising, clock_slew, data_slew, hint, step))
        return {"index_1": list(grid.constraint_data_slew), "index_2": list(grid.constraint_slew), "values": rows}

    constraints = [_constraint(cell.clock, f"{kind}_{closing}",
                               {"rise_constraint": table(measure, True), "fall_constraint": table(measure, False)})
                   for kind, measure in (("setup", latch.setup), ("hold", latch.hold))]

    data = []
    for pin in cell.data:
        powers, rise, fall = latch.data_power(pin)
        rise, fall = max(rise, through_caps[pin][0]), max(fall, through_caps[pin][1])
        data.append({"name": pin, "direction": "input", "capacitance": (rise + fall) / 2,
                     "rise_capacitance": rise, "fall_capacitance": fall,
                     "max_transition": grid.data_max_transition,
                     "timings": [dict(t) for t in constraints], "powers": powers})

    enable = {"name": cell.enable, "direction": "input", "capacitance": (enable_rise + enable_fall) / 2,
              "rise_capacitance": enable_rise, "fall_capacitance": enable_fall,
              "max_transition": grid.data_max_transition, "powers": [enable_pin_power]}
    return {"latch": {"enable": cell.clock if cell.opens == "rise" else f"!{cell.clock}",
                      "data_in": cell.next_state},
            "pins": [output, clock] + data + [enable], "leakage": latch.leakage(slowest), "slowest": slowest}

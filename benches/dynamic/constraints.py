"""Second bench of the constraints that signoff does not simulate on the dynamic blocks."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from ulpmemtest.char import reader  # noqa: E402
from ulpmemtest.char.characterise import settle_time  # noqa: E402

CELLS = {
    "ulm_orp8_x1": {"inputs": [f"A{k}" for k in range(8)], "opens_high": True, "quiet": 0},
    "ulm_andp4_x1": {"inputs": [f"A{k}" for k in range(4)], "opens_high": False, "quiet": 1},
}
CLOCK_SLEW = 0.1   # ns, 20% to 80%
DATA_RAMP = 0.0667  # ns, rail to rail
HALF = 1.4533       # ns, the clock level of ulpmemtest char at this slew and load
LOAD = 2e-15
SHORT = 0.7         # 30% short
THRESHOLDS = 0.6    # share of a rail-to-rail ramp between 20% and 80%


@dataclass(frozen=True)
class Frame:
    clock_slew: float = CLOCK_SLEW
    data_ramp: float = DATA_RAMP
    half: float = HALF


def frame_at(clock_slew, data_slew):
    """The clock level that ulpmemtest char gives a constraint run at these slews, in ns."""
    return Frame(clock_slew, data_slew / THRESHOLDS, settle_time(LOAD * 1e12, max(clock_slew, data_slew)) / 1e-9)


class BenchError(Exception):
    pass


def worst_table(tables):
    """Entry by entry the largest of several pins' tables, which must share one index."""
    if not tables:
        raise BenchError("no data pin tables to take the worst of")
    index, rows = tables[0]
    worst = [list(row) for row in rows]
    for other_index, other_rows in tables[1:]:
        if other_index != index or [len(row) for row in other_rows] != [len(row) for row in rows]:
            raise BenchError("the data pins' tables lie on different indexes")
        worst = [[max(a, b) for a, b in zip(row, other)] for row, other in zip(worst, other_rows)]
    return index, worst


def entries(table):
    """Value, data slew and clock slew of every entry of a constraint table."""
    index, rows = table
    return [(value, index["index_1"][i], index["index_2"][j]) for i, row in enumerate(rows)
            for j, value in enumerate(row)]


def liberty_figures(lib, cell):
    """Pulse widths at the bench's clock slew, and every entry of the worst data pin's setup table
    of the active move and of its hold table, each with its own slews."""
    library = reader.parse(Path(lib).read_text())
    entry = library.find("cell", cell)[0]
    clock = entry.find("pin", "CLK")[0]
    width = next(t for t in clock.find("timing") if t.attributes["timing_type"] == "min_pulse_width")

    def at_slew(group):
        indexes, rows = reader.table(group)
        return rows[0][indexes["index_1"].index(CLOCK_SLEW)]

    figures = {"high": at_slew(width.find("rise_constraint")[0]), "low": at_slew(width.find("fall_constraint")[0])}
    active = "rise_constraint" if CELLS[cell]["quiet"] == 0 else "fall_constraint"
    tables = {"setup": [], "hold": []}
    for pin in CELLS[cell]["inputs"]:
        for timing in entry.find("pin", pin)[0].find("timing"):
            kind = timing.attributes["timing_type"].split("_")[0]
            for key in ("rise_constraint", "fall_constraint"):
                if kind == "hold" or key == active:
                    tables[kind] += [reader.table(group) for group in timing.find(key)]
    figures["pins_agree"] = True
    for kind, found in tables.items():
        if len(found) != len(CELLS[cell]["inputs"]):
            raise BenchError(f"{cell}: {len(found)} {kind} tables for {len(CELLS[cell]['inputs'])} data pins")
        figures[kind] = entries(worst_table(found))
        # char gives every input the tables of the measured one, so an entry lowered on one pin
        # shows as a difference that the worst table alone would hide
        figures["pins_agree"] &= all(table == found[0] for table in found)
    return figures


class Deck:
    def __init__(self, cell, vdd):
        self.cell, self.vdd = cell, vdd
        self.settings = CELLS[cell]

    def run(self, name, clock_points, data_points, measures, workdir, frame=Frame()):
        vdd = self.vdd
        inputs = self.settings["inputs"]
        lines = [f"* {self.cell} {name}", f".include {os.environ['SIGNOFF_HEADER']}",
                 f".include {os.environ['SIGNOFF_NETLIST']}",
                 f"xdut {' '.join(p.lower() for p in inputs)} clk y vdd 0 {self.cell}",
                 f"vvdd vdd 0 {vdd}", f"cload y 0 {LOAD}"]
        lines.append("vclk clk 0 pwl(" + " ".join(f"{t}n {v * vdd}" for t, v in clock_points) + ")")
        for pin in inputs:
            points = data_points if pin == "A0" else [(0, self.settings["quiet"])]
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(" +
                         " ".join(f"{t}n {v * vdd}" for t, v in points) + ")")
        stop = max(t for t, _ in clock_points + data_points) + frame.half
        lines += [".control", "set num_threads=1", f"tran 1p {stop}n 0 5p"] + measures + [".endc", ".end"]
        deck = Path(workdir) / f"{self.cell}_{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
        values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
        wanted = [m.split()[2] for m in measures]
        # an output that never crosses leaves tout unmeasured, which counts as not working
        missing = [w for w in wanted if w not in values and w != "tout"]
        errors = [line for line in (done.stdout + done.stderr).splitlines()
                  if "error" in line.lower() and "measure  tout" not in line]
        if done.returncode not in (0, 1) or errors or missing:
            raise BenchError(f"{deck}: ngspice failed or a measure is missing\n"
                             f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
        return {w: float(values[w]) if w in values else None for w in wanted}


def clock(edges, start_level, slew=CLOCK_SLEW):
    """PWL points of a clock given (middle time, new level) pairs, in ns and shares of VDD.

    A level shorter than the ramp becomes a triangle of the same slope that crosses 50% at
    both middles, so a pulse 30% short of a width below the ramp can still be run.
    """
    ramp = slew / THRESHOLDS
    points, level, last_middle = [(0, start_level)], start_level, None
    for middle, new in edges:
        if last_middle is not None and middle - last_middle < ramp:
            gap = middle - last_middle
            share = 0.5 + gap / (2 * ramp)
            top = new + (level - new) * share
            points[-1] = (round((middle + last_middle) / 2, 4), top)
            points.append((round(middle + ramp / 2, 4), new))
        else:
            points += [(round(middle - ramp / 2, 4), level), (round(middle + ramp / 2, 4), new)]
        level, last_middle = new, middle
    return points


def data(moves, start_level, ramp=DATA_RAMP):
    points, level = [(0, start_level)], start_level
    for middle, new in moves:
        points += [(round(middle - ramp / 2, 4), level), (round(middle + ramp / 2, 4), new)]
        level = new
    return points


def judged(result, y_new, reference, vdd):
    """The output reached its new level within 1.1 times the reference delay and stayed within 10%."""
    if result["tout"] is None:
        return False
    settled = result["yworst"] >= 0.9 * vdd if y_new else result["yworst"] <= 0.1 * vdd
    return settled and result["tout"] - result["tclk"] <= 1.1 * reference


def cases(deck, figures, workdir):
    """Each constraint at its Liberty value, and each pulse width also 30% short."""
    settings = deck.settings
    opened = 1 if settings["opens_high"] else 0
    closed = 1 - opened
    quiet, active = settings["quiet"], 1 - settings["quiet"]
    middle = deck.vdd / 2
    opening = "rise" if opened else "fall"
    t1 = 1.0

    def run(label, edges, moves, start, y_new, count, end, watch=None, frame=Frame()):
        watch = frame.half / 2 if watch is None else watch
        measures = [f"meas tran tclk when v(clk)={middle} {opening}={count}",
                    f"meas tran tout when v(y)={middle} {'rise' if y_new else 'fall'}=1",
                    f"meas tran yworst {'min' if y_new else 'max'} v(y) from={end - watch}n to={end}n"]
        if count is None:
            measures = measures[2:]
        return deck.run(label, clock(edges, closed, frame.clock_slew), data(moves, start, frame.data_ramp),
                        measures, workdir, frame)

    def works(result, y_new, reference):
        return judged(result, y_new, reference, deck.vdd)

    # open level: the input becomes active in the closed phase, and the block opens for w
    def open_level(width, label):
        t2 = t1 + 2 * HALF
        edges = [(t1, opened), (t1 + HALF, closed), (t2, opened), (t2 + width, closed)]
        return run(f"open_{label}", edges, [(t1 + 1.5 * HALF, active)], quiet, active, 2, t2 + width + HALF)

    # closed level: the block evaluates the active input, the input returns to quiet while
    # open (the move that cannot discharge), and the block closes for w only
    def closed_level(width, label):
        t2 = t1 + HALF + width
        edges = [(t1, opened), (t1 + HALF, closed), (t2, opened)]
        return run(f"closed_{label}", edges, [(t1 + 0.5 * HALF, quiet)], active, quiet, 2, t2 + HALF)

    results = {"pin_tables_agree": int(figures["pins_agree"])}
    for name, bench, level in (("open", open_level, "high" if opened else "low"),
                               ("closed", closed_level, "low" if opened else "high")):
        reference = bench(HALF, "reference")
        y_new = active if name == "open" else quiet
        if reference["tout"] is None:
            raise BenchError(f"{deck.cell}: no output change in the {name} reference run")
        delay = reference["tout"] - reference["tclk"]
        results[f"{name}_pulse_works"] = int(works(bench(figures[level], "at"), y_new, delay))
        results[f"{name}_pulse_short_disturbed"] = int(not works(bench(SHORT * figures[level], "short"), y_new, delay))

    # setup: the active input arrives at the opening edge less the setup time, at the slews of
    # each entry, and 30% later it must disturb the block where the entry is an edge
    def frame_runs(clock_slew, data_slew):
        frame = frame_at(clock_slew, data_slew)
        half = frame.half
        t2 = t1 + 2 * half
        edges = [(t1, opened), (t1 + half, closed), (t2, opened), (t2 + half, closed)]
        return frame, half, t2, edges

    works_all, disturbed_all = True, True
    for setup, data_slew, clock_slew in figures["setup"]:
        frame, half, t2, edges = frame_runs(clock_slew, data_slew)
        label = f"{data_slew:g}_{clock_slew:g}"

        def setup_run(name, move):
            return run(f"setup_{name}_{label}", edges, [(move, active)], quiet, active, 2, t2 + 2 * half, frame=frame)

        reference = setup_run("reference", t1 + 1.5 * half)
        if reference["tout"] is None:
            raise BenchError(f"{deck.cell}: no output change in the setup reference run at {label}")
        delay = reference["tout"] - reference["tclk"]
        works_all &= works(setup_run("at", t2 - setup), active, delay)
        # an entry floored at zero is a bound, not an edge, so only a positive one must be disturbed
        if setup > 0:
            disturbed_all &= not works(setup_run("short", t2 - SHORT * setup), active, delay)
    results["setup_works"] = int(works_all)
    results["setup_short_disturbed"] = int(disturbed_all)

    # hold: the discharging move comes the hold time after the closing edge, and the
    # output evaluated with the input quiet must stay through the closed phase
    settled_all = True
    for hold, data_slew, clock_slew in figures["hold"]:
        frame, half, t2, edges = frame_runs(clock_slew, data_slew)
        held = run(f"hold_at_{data_slew:g}_{clock_slew:g}", edges, [(t2 + half + hold, active)], quiet, quiet, None,
                   t2 + 2 * half - 0.2, watch=half, frame=frame)
        settled_all &= held["yworst"] >= 0.9 * deck.vdd if quiet else held["yworst"] <= 0.1 * deck.vdd
    results["hold_works"] = int(settled_all)
    return results


def main():
    cell = sys.argv[1]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = liberty_figures(ROOT / "lib" / f"ulm_{corner}.lib", cell)
        results = cases(Deck(cell, vdd), figures, workdir)
    except (BenchError, OSError, reader.LibertyError, KeyError, IndexError, ValueError, StopIteration) as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

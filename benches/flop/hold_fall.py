"""Hold of a falling D of ulm_tspc_dff_x1 at every hold_rising fall_constraint entry, 10 MHz clock.

A signoff bench (command, cell ulm_tspc_dff_x1). Each entry of the corner's Liberty file is
run on the netlist of signoff extract: D is set to 1 2.5 ns before a rising edge and falls
back at the entry's hold time after it, each edge a straight ramp at the entry's slews, with
50 ns clock levels. A reference copy in the same deck lets D fall 1 ns after the edge. The
entry works when Q rises within 1.1 times the reference delay and stays within 10% of VDD
until the next rising edge. Prints hold_fall_failing, the count of entries that do not work.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from ulpmemtest.char import reader  # noqa: E402

CELL = "ulm_tspc_dff_x1"
PORTS = {"D", "CLK", "Q", "VDD", "VSS"}
LEVEL = 50.0        # ns, each clock level at 10 MHz
FIRST = 2.0         # ns, first rising edge, which captures 0
SET_BEFORE = 2.5    # ns, D rises this long before the capturing edge
REFERENCE = 1.0     # ns, D falls this long after the edge in the reference copy
SETTLED = 1.0       # ns after the edge, from which Q is judged
LOAD = 2e-15
PUSHOUT = 1.1
RAIL = 0.1          # share of VDD
THRESHOLDS = 0.6    # share of a rail-to-rail ramp between 20% and 80%
STEP = "20p"        # step limit of the runs


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    hold: float        # ns
    data_slew: float   # ns, 20% to 80%
    clock_slew: float  # ns, 20% to 80%


def entries(lib, cell=CELL):
    """Every entry of the hold_rising fall_constraint table of pin D."""
    library = reader.parse(Path(lib).read_text())
    found = [timing for timing in library.find("cell", cell)[0].find("pin", "D")[0].find("timing")
             if timing.attributes.get("timing_type") == "hold_rising"]
    if len(found) != 1:
        raise BenchError(f"{lib}: {len(found)} hold_rising groups on pin D of {cell}")
    groups = found[0].find("fall_constraint")
    if len(groups) != 1:
        raise BenchError(f"{lib}: no fall_constraint in the hold_rising group of pin D")
    index, rows = reader.table(groups[0])
    if "index_1" not in index or "index_2" not in index:
        raise BenchError(f"{lib}: the hold table lacks an index")
    if len(rows) != len(index["index_1"]) or any(len(row) != len(index["index_2"]) for row in rows):
        raise BenchError(f"{lib}: the hold table does not fit its index")
    return [Entry(value, index["index_1"][i], index["index_2"][j])
            for i, row in enumerate(rows) for j, value in enumerate(row)]


def ports(netlist, cell=CELL):
    """Port order of the cell's subcircuit."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            found = [w.upper() for w in words[2:]]
            if set(found) != PORTS:
                raise BenchError(f"{netlist}: {cell} has ports {' '.join(words[2:])}")
            return found
    raise BenchError(f"{netlist}: no subcircuit {cell}")


def ramp_points(edges, start, slew):
    """PWL points (ns, share of VDD) of straight ramps centred on each (middle, level)."""
    ramp = slew / THRESHOLDS
    points, level, last_end = [(0.0, start)], start, 0.0
    for middle, new in edges:
        begin = middle - ramp / 2
        if begin <= last_end:
            raise BenchError(f"ramps at {middle:g} ns overlap the edge before")
        points += [(begin, level), (middle + ramp / 2, new)]
        level, last_end = new, middle + ramp / 2
    return points


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{t:.6g}n {v * vdd:.6g}" for t, v in points) + ")"


def deck(entry, vdd, order, header, netlist):
    """The deck of one entry, with the reference and the entry copy on one clock."""
    capture = FIRST + 2 * LEVEL
    following = capture + 2 * LEVEL
    clock_ramp = entry.clock_slew / THRESHOLDS
    clock = ramp_points([(FIRST, 1), (FIRST + LEVEL, 0), (capture, 1), (capture + LEVEL, 0)], 0,
                        entry.clock_slew)
    end = following - clock_ramp / 2
    lines = [f"* {CELL} hold of a falling D at {entry.hold:g} ns, data slew {entry.data_slew:g} ns, "
             f"clock slew {entry.clock_slew:g} ns", f".include {header}", f".include {netlist}",
             f"vvdd vdd 0 {vdd}", f"vclk clk 0 {pwl(clock, vdd)}"]
    for name, fall in (("ref", REFERENCE), ("at", entry.hold)):
        data = ramp_points([(capture - SET_BEFORE, 1), (capture + fall, 0)], 0, entry.data_slew)
        nets = {"D": f"d_{name}", "CLK": "clk", "Q": f"q_{name}", "VDD": "vdd", "VSS": "0"}
        lines += [f"x{name} {' '.join(nets[p] for p in order)} {CELL}", f"vd_{name} d_{name} 0 {pwl(data, vdd)}",
                  f"cq_{name} q_{name} 0 {LOAD}"]
    lines += [".control", "set num_threads=1", f"tran 1p {end:.6g}n 0 {STEP}",
              f"meas tran tclk when v(clk)={vdd / 2} rise=2"]
    for name in ("ref", "at"):
        lines += [f"meas tran qpre_{name} max v(q_{name}) from={capture - SET_BEFORE}n to={capture - clock_ramp / 2}n",
                  f"meas tran tout_{name} when v(q_{name})={vdd / 2} rise=1 td={capture - clock_ramp / 2}n",
                  f"meas tran qlow_{name} min v(q_{name}) from={capture + SETTLED}n to={end}n"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


MEASURES = ["tclk"] + [f"{kind}_{name}" for name in ("ref", "at") for kind in ("qpre", "tout", "qlow")]


def read(stdout):
    """Measures of a run; only tout_at may be missing, where Q never rose."""
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", stdout, re.M):
        if name in MEASURES:
            try:
                values[name] = float(value)
            except ValueError as error:
                raise BenchError(f"measure {name} reads {value}") from error
    missing = [m for m in MEASURES if m not in values and m != "tout_at"]
    if missing:
        raise BenchError(f"measures missing: {' '.join(missing)}")
    return values


def works(values, vdd):
    """Whether the entry copy rose within PUSHOUT times the reference delay and stayed within RAIL
    of VDD, with its delay over the reference delay (None where Q never rose).

    The reference copy must start at 0 and settle at 1, or the run says nothing.
    """
    for name in ("ref", "at"):
        if values[f"qpre_{name}"] > RAIL * vdd:
            raise BenchError(f"Q of the {name} copy is not 0 before the capturing edge")
    if values["qlow_ref"] < (1 - RAIL) * vdd:
        raise BenchError("Q of the reference copy does not hold 1 until the next rising edge")
    reference = values["tout_ref"] - values["tclk"]
    if not reference > 0:
        raise BenchError(f"reference delay reads {reference:g} s")
    if "tout_at" not in values:
        return False, None
    ratio = (values["tout_at"] - values["tclk"]) / reference
    return ratio <= PUSHOUT and values["qlow_at"] >= (1 - RAIL) * vdd, ratio


def run(entry, vdd, order, workdir, k):
    path = Path(workdir) / f"hold_fall_{k}.sp"
    path.write_text(deck(entry, vdd, order, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if "error" in line.lower() and "tout_at" not in line]
    if done.returncode not in (0, 1) or errors:
        raise BenchError(f"{path}: ngspice failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    values = read(done.stdout)
    ok, ratio = works(values, vdd)
    return ok, ratio, values["qlow_at"] / vdd


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        order = ports(os.environ["SIGNOFF_NETLIST"])
        failing = 0
        for k, entry in enumerate(entries(ROOT / "lib" / f"ulm_{corner}.lib")):
            ok, ratio, lowest = run(entry, vdd, order, workdir, k)
            delay = "Q never rises" if ratio is None else f"delay {ratio:.3f} of the reference"
            print(f"# hold {entry.hold:g} ns, data slew {entry.data_slew:g} ns, clock slew {entry.clock_slew:g} ns: "
                  f"{delay}, lowest Q {lowest:.3f} VDD, {'works' if ok else 'fails'}")
            failing += not ok
    except (BenchError, OSError, KeyError, IndexError, ValueError, reader.LibertyError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"hold_fall_failing = {failing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

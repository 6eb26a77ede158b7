"""Clock period of a routed block by OpenSTA and by ngspice on one extracted path through it."""

import json
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from ulpmemtest.block import launch  # noqa: E402
from ulpmemtest.block.spef import SpefError, read_spef  # noqa: E402
from ulpmemtest.char import reader  # noqa: E402

BLOCKS = ROOT / "build/block"
EXTRACTED = ROOT / "build/extracted"
BENCH_CELL = "ulm_andp4_x1"   # the cell of the signoff bench, whose netlist signoff hands over
LIBERTY = {"tt_1p20V_25C": ROOT / "lib/ulm_tt_1p20V_25C.lib", "ss_1p08V_125C": ROOT / "lib/ulm_ss_1p08V_125C.lib"}
CLOCK_SLEW = 0.1        # ns at the CLK port, 20% to 80%
STA_STEPS = 40          # bisection steps of the OpenSTA period
SPICE_RESOLUTION = 0.01  # share of the OpenSTA period
SPICE_CYCLES = 12
BITS = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0]
LEVEL = 0.1             # share of VDD a sampled output may miss its rail by
SLICE_CELLS = ["ulm_tspc_dff_x1", "ulm_inv_x1", "ulm_andp4_x1", "ulm_orp8_x1", "ulm_nor2_x1", "ulm_clkbuf_x8"]


class PeriodError(Exception):
    pass


# OPENSTA

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
{spef}
create_clock -name clk -period 10 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_transition {slew} [get_ports CLK]
set_input_transition {slew} [delete_from_list [all_inputs] [get_ports CLK]]

proc meets {{period}} {{
  create_clock -name clk -period $period [get_ports CLK]
  set_propagated_clock [all_clocks]
  if {{[sta::worst_slack_cmd max] < 0}} {{ return 0 }}
  set report [sta::capture_report_check_types]
  return [expr {{[string first VIOLATED $report] < 0}}]
}}

# PERIOD BISECTION
set low 0.0
set high 10.0
if {{![meets $high]}} {{ puts "PERIOD none"; exit 1 }}
for {{set step 0}} {{$step < {steps}}} {{incr step}} {{
  set middle [expr {{($low + $high) / 2.0}}]
  if {{[meets $middle]}} {{ set high $middle }} else {{ set low $middle }}
}}
puts "PERIOD $high"
create_clock -name clk -period $high [get_ports CLK]
set_propagated_clock [all_clocks]
report_checks -path_delay max -format json
"""

CAPTURE = """\
namespace eval sta {
  proc capture_report_check_types {} {
    sta::redirect_string_begin
    report_check_types -min_pulse_width -violators
    return [sta::redirect_string_end]
  }
}
"""


def parse_sta(text):
    """Period in ns and the worst path of OpenSTA's output."""
    periods = re.findall(r"^PERIOD (\S+)$", text, re.M)
    if len(periods) != 1:
        raise PeriodError("OpenSTA gave no period line")
    try:
        period = float(periods[0])
    except ValueError as error:
        raise PeriodError(f"OpenSTA period '{periods[0]}' is not a number") from error
    start = text.find('{"checks"')
    if start < 0:
        raise PeriodError("OpenSTA gave no path report")
    try:
        checks = json.JSONDecoder().raw_decode(text[start:])[0]["checks"]
    except (ValueError, KeyError) as error:
        raise PeriodError(f"OpenSTA path report is unreadable: {error}") from error
    if not checks:
        raise PeriodError("OpenSTA reported no path")
    return period, checks[0]


def sta_period(corner, netlist, design, spef, workdir):
    script = Path(workdir) / f"period_{corner}.tcl"
    script.write_text(CAPTURE + STA_SCRIPT.format(
        liberty=LIBERTY[corner], netlist=netlist, design=design, spef=f"read_spef {spef}" if spef else "",
        slew=CLOCK_SLEW, steps=STA_STEPS))
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], capture_output=True,
                             text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PeriodError(f"OpenSTA did not run: {error}") from error
    (Path(workdir) / f"period_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise PeriodError(f"OpenSTA ended with code {run.returncode}")
    return parse_sta(run.stdout)


# PATH SLICE

@dataclass
class Netlist:
    """Instances of a flat structural netlist: name to (cell, pin to net)."""
    instances: dict = field(default_factory=dict)

    def loads(self, net, directions):
        return [(name, pin) for name, (cell, pins) in self.instances.items() for pin, joined in pins.items()
                if joined == net and directions.get((cell, pin)) == "input"]

    def net(self, instance, pin):
        try:
            return self.instances[instance][1][pin]
        except KeyError as error:
            raise PeriodError(f"the netlist has no pin {instance}/{pin}") from error


def read_netlist(path):
    try:
        module = launch.read_verilog(path)
    except launch.LaunchError as error:
        raise PeriodError(str(error)) from error
    netlist = Netlist({instance.name: (instance.cell, dict(instance.pins)) for instance in module.instances
                       if instance.cell.startswith("ulm_")})
    if not netlist.instances:
        raise PeriodError(f"{path}: no instances of our cells")
    return netlist


def pin_table(liberty):
    """(cell, pin) to direction, and to capacitance in F for inputs."""
    library = reader.parse(Path(liberty).read_text())
    directions, capacitance = {}, {}
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            key = (cell.names[0], pin.names[0])
            directions[key] = pin.attributes.get("direction")
            if "capacitance" in pin.attributes:
                capacitance[key] = float(pin.attributes["capacitance"]) * 1e-12
    return directions, capacitance


@dataclass
class Judged:
    works: bool
    crossed: bool
    settled: bool


@dataclass
class Slice:
    register: str
    inverter: str | None
    block_p: str
    block_n: str
    caps: dict


def choose_slice(path, netlist):
    """The register, inverter, P-block and N-block of the worst OpenSTA path."""
    instances = [point.get("instance", "") for point in path.get("source_path", [])]
    instances += [path.get("endpoint", "").split("/")[0]]
    blocks_p = [i for i in instances if netlist.instances.get(i, ("",))[0] == "ulm_andp4_x1"]
    if not blocks_p:
        raise PeriodError(f"the worst path {path.get('startpoint')} to {path.get('endpoint')} has no P-block")
    block_p = blocks_p[0]
    cube = netlist.net(block_p, "Y")
    block_n = next((name for name, (cell, pins) in netlist.instances.items()
                    if cell == "ulm_orp8_x1" and cube in pins.values()), None)
    if block_n is None:
        raise PeriodError(f"{block_p} feeds no N-block")

    # the latest literal, complemented where the cube has one
    registers = [i for i in instances if netlist.instances.get(i, ("",))[0] == "ulm_tspc_dff_x1"]
    inputs = [netlist.net(block_p, f"A{k}") for k in range(4)]
    drivers = {pins.get("Y") or pins.get("Q"): name for name, (cell, pins) in netlist.instances.items()}
    inverter = None
    if registers:
        register = registers[0]
        literal = netlist.net(register, "Q")
        inverter = next((drivers[net] for net in inputs if net in drivers
                         and netlist.instances[drivers[net]][0] == "ulm_inv_x1"
                         and netlist.net(drivers[net], "A") == literal), None)
    else:
        inverter = next((drivers[net] for net in inputs
                         if netlist.instances.get(drivers.get(net), ("",))[0] == "ulm_inv_x1"), None)
        source = netlist.net(inverter, "A") if inverter else next(
            (net for net in inputs if netlist.instances.get(drivers.get(net), ("",))[0] == "ulm_tspc_dff_x1"), None)
        if source is None:
            raise PeriodError(f"{block_p} has no register input")
        register = drivers[source]
    return Slice(register, inverter, block_p, block_n, {})


def slice_loads(chosen, netlist, directions, capacitance, wires):
    """Lumped capacitance of each slice net: its wire and every load pin that the slice leaves out."""
    kept = {(chosen.register, "D"), (chosen.register, "CLK"), (chosen.block_p, "CLK"), (chosen.block_n, "CLK"),
            ("reg_out", "CLK"), ("nor_out", "A"), ("reg_out", "D")}
    literal = netlist.net(chosen.register, "Q")
    nets = {"q": literal, "p": netlist.net(chosen.block_p, "Y"), "o": netlist.net(chosen.block_n, "Y"),
            "f": netlist.net("nor_out", "Y"), "out": netlist.net("reg_out", "Q"),
            "clock": netlist.net(chosen.register, "CLK")}
    if chosen.inverter:
        kept.add((chosen.inverter, "A"))
        nets["n"] = netlist.net(chosen.inverter, "Y")
    slice_input = nets.get("n", literal)
    used = next(f"A{k}" for k in range(4) if netlist.net(chosen.block_p, f"A{k}") == slice_input)
    kept.add((chosen.block_p, used))
    used_n = next(f"A{k}" for k in range(8) if netlist.net(chosen.block_n, f"A{k}") == nets["p"])
    kept.add((chosen.block_n, used_n))
    if netlist.net("nor_out", "A") != nets["o"]:
        kept.discard(("nor_out", "A"))
        kept.add(("nor_out", "B"))

    caps = {}
    for key, net in nets.items():
        if net not in wires:
            raise PeriodError(f"the parasitics have no net {net}")
        total = wires[net]
        for instance, pin in netlist.loads(net, directions):
            if (instance, pin) in kept:
                continue
            cell = netlist.instances[instance][0]
            if (cell, pin) not in capacitance:
                raise PeriodError(f"no capacitance for {cell}/{pin}")
            total += capacitance[(cell, pin)]
        caps[key] = total
    return caps


# NGSPICE

def spice_deck(header, netlists, period, vdd, caps, inverted, nor_pin, design="block"):
    half = period / 2
    first_edge = 1e-9
    ramp = CLOCK_SLEW * 1e-9 / 0.6
    levels = ["0 0"]
    previous = 0.0
    for cycle, bit in enumerate(BITS):
        moves = first_edge + cycle * period + half
        levels += [f"{moves:.5e} {previous}", f"{moves + 20e-12:.5e} {vdd if bit else 0.0}"]
        previous = vdd if bit else 0.0
    literal = "n" if inverted else "q"
    nor_inputs = "o 0" if nor_pin == "A" else "0 o"
    lines = [f"* {design} path slice", f".include {header}"]
    lines += [f".include {netlists[cell]}" for cell in SLICE_CELLS]
    lines += [f"vdd vdd 0 {vdd}",
              f"vclock port 0 PULSE(0 {vdd} {first_edge - ramp / 2:.5e} {ramp:.5e} {ramp:.5e} "
              f"{half - ramp:.5e} {period:.5e})",
              "xbuffer port clock vdd 0 ulm_clkbuf_x8",
              f"vdata d 0 PWL({' '.join(levels)})",
              "xregister d clock q vdd 0 ulm_tspc_dff_x1"]
    if inverted:
        lines.append("xinverter q n vdd 0 ulm_inv_x1")
    lines += [f"xblock_p {literal} vdd vdd vdd clock p vdd 0 ulm_andp4_x1",
              "xblock_n p 0 0 0 0 0 0 0 clock o vdd 0 ulm_orp8_x1",
              f"xnor {nor_inputs} f vdd 0 ulm_nor2_x1",
              "xoutput f clock out vdd 0 ulm_tspc_dff_x1"]
    lines += [f"c_{net} {net} 0 {value:.4e}" for net, value in sorted(caps.items())]
    lines += [".control", "set num_threads=1", f"tran 5p {first_edge + (SPICE_CYCLES + 4) * period:.5e}"]
    # a bit set in cycle k reaches out after edge k + 3, so each sample sits just before edge k + 4
    for cycle in range(SPICE_CYCLES - 1):
        at = first_edge + (cycle + 4) * period - 0.02e-9
        lines += [f"meas tran sample{cycle} find v(out) at={at:.5e}", f"echo SAMPLE {cycle} $&sample{cycle}"]

    # dynamic inputs at the opening edges, as the clock pin of each block crosses half the supply
    for edge in range(2, SPICE_CYCLES):
        lines += [f"meas tran open_n{edge} find v(p) when v(clock)={vdd / 2} rise={edge + 1}",
                  f"meas tran open_p{edge} find v({literal}) when v(clock)={vdd / 2} fall={edge + 1}",
                  f"echo OPEN {edge} $&open_n{edge} $&open_p{edge}"]
    lines += ["echo END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def judge_samples(text, vdd, inverted):
    """Whether the path works, and whether every dynamic input has moved far enough when its block opens.

    The N-block input is read at the rising edge and the P-block input at the falling edge, as the
    block's clock pin crosses half the supply. An input has crossed when it is past half the supply
    toward its new rail, which is OpenSTA's view with a setup of zero, and has settled when it lies
    within LEVEL of that rail.
    """
    if "END" not in text.split():
        raise PeriodError("ngspice ended early")
    samples = {int(k): v for k, v in re.findall(r"^SAMPLE (\d+) (\S+)$", text, re.M)}
    if sorted(samples) != list(range(SPICE_CYCLES - 1)):
        raise PeriodError(f"ngspice gave {len(samples)} of {SPICE_CYCLES - 1} samples")
    opens = {int(k): (n, p) for k, n, p in re.findall(r"^OPEN (\d+) (\S+) (\S+)$", text, re.M)}
    if sorted(opens) != list(range(2, SPICE_CYCLES)):
        raise PeriodError(f"ngspice gave {len(opens)} of {SPICE_CYCLES - 2} opening-edge levels")

    def level(value, what):
        try:
            return float(value) / vdd
        except ValueError as error:
            raise PeriodError(f"{what} '{value}' is not a number") from error

    # the slice is AND of one literal, OR of it and a NOR, so the output is the literal's complement
    literal = [1 - bit if inverted else bit for bit in BITS]
    works = all(abs(level(value, f"sample {cycle}") - (1 - literal[cycle])) <= LEVEL
                for cycle, value in samples.items())
    # rising edge m holds the bit of cycle m - 1 in the register, and the N-block sees the cube of cycle m - 2
    misses = []
    for edge, (n, p) in opens.items():
        misses.append(abs(level(n, f"N-block input at edge {edge}") - literal[edge - 2]))
        misses.append(abs(level(p, f"P-block input at edge {edge}") - literal[edge - 1]))
    return Judged(works, works and max(misses) < 0.5, works and max(misses) <= LEVEL)


def spice_works(header, netlists, period, vdd, caps, inverted, nor_pin, workdir, design):
    deck = Path(workdir) / f"slice_{period * 1e12:.0f}ps.sp"
    deck.write_text(spice_deck(header, netlists, period, vdd, caps, inverted, nor_pin, design))
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600,
                             cwd=workdir)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PeriodError(f"ngspice did not run: {error}") from error
    if run.returncode != 0:
        raise PeriodError(f"ngspice ended with code {run.returncode} on {deck.name}")
    return judge_samples(run.stdout, vdd, inverted)


def shortest(works, low, high, resolution):
    """Shortest working period between low (failing) and high (working)."""
    if not works(high):
        raise PeriodError(f"the path fails at {high * 1e9:.3f} ns, the upper end of the search")
    if works(low):
        raise PeriodError(f"the path works at {low * 1e9:.3f} ns, the lower end of the search")
    while high - low > resolution:
        middle = (low + high) / 2
        if works(middle):
            high = middle
        else:
            low = middle
    return high


# BENCH

def main(design):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in LIBERTY:
        raise PeriodError(f"corner '{corner}' has no Liberty file here")
    header = os.environ.get("SIGNOFF_HEADER")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not header or not os.environ.get("SIGNOFF_NETLIST") or vdd != vdd:
        raise PeriodError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")

    # signoff hands over the P-block's netlist, and the other cells are those that signoff extract wrote
    netlists = {cell: EXTRACTED / f"{cell}.spice" for cell in SLICE_CELLS}
    netlists[BENCH_CELL] = Path(os.environ["SIGNOFF_NETLIST"])
    for cell, path in netlists.items():
        if not path.is_file():
            raise PeriodError(f"{path}: no netlist of {cell}")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())
    block = BLOCKS / design
    netlist_path, spef = block / "final.v", block / "final.spef"
    for needed in (netlist_path, spef):
        if not needed.is_file():
            raise PeriodError(f"{needed} is missing; run ulpmemtest block {design} first")

    period, path = sta_period(corner, netlist_path, design, spef, workdir)
    netlist = read_netlist(netlist_path)
    directions, capacitance = pin_table(LIBERTY[corner])
    chosen = choose_slice(path, netlist)
    chosen.caps = slice_loads(chosen, netlist, directions, capacitance, read_spef(spef))
    nor_pin = "A" if netlist.net("nor_out", "A") == netlist.net(chosen.block_n, "Y") else "B"

    inverted = chosen.inverter is not None
    runs = {}

    def run(candidate):
        if candidate not in runs:
            runs[candidate] = spice_works(header, netlists, candidate * 1e-9, vdd, chosen.caps, inverted,
                                          nor_pin, workdir, design)
        return runs[candidate]

    settled = shortest(lambda candidate: run(candidate).settled, 0.5 * period, 2.0 * period,
                       SPICE_RESOLUTION * period)
    crossed = shortest(lambda candidate: run(candidate).crossed, 0.5 * period, settled, SPICE_RESOLUTION * period)
    works = shortest(lambda candidate: run(candidate).works, 0.5 * period, crossed, SPICE_RESOLUTION * period)
    print(f"slice: {chosen.register} {chosen.inverter or '-'} {chosen.block_p} {chosen.block_n}")
    print(f"sta_period_ns = {period:.4f}")
    print(f"spice_period_ns = {crossed:.4f}")
    print(f"period_error = {abs(period - crossed) / crossed:.4f}")
    print(f"spice_settled_period_ns = {settled:.4f}")
    print(f"spice_working_period_ns = {works:.4f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise PeriodError("name one routed block, as in period.py f10")
        main(sys.argv[1])
    except (PeriodError, SpefError, reader.LibertyError, OSError) as error:
        print(f"period: {error}", file=sys.stderr)
        sys.exit(1)

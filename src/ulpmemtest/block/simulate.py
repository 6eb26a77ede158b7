import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

PERIOD_NS = 20
LATENCY = 2  # rising CLK edges from capture to Y
# The bench ends itself after a fixed count of cycles, so this only stops a hung simulator.
HANG_SECONDS = 600
BENCH = "truth_table"
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1", "tri",
            "parameter", "localparam", "specify", "initial", "always"}


class SimulationError(Exception):
    pass


@dataclass
class TruthTable:
    vectors: int
    period_ns: float
    seconds: float

    def __str__(self):
        return f"{self.vectors} vectors match at a {self.period_ns:g} ns period, {self.seconds:.2f} s"


def _statements(text, top):
    text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", text, flags=re.S)
    module = re.search(rf"\bmodule\s+\\?{re.escape(top)}\b(.*?)\bendmodule\b", text, re.S)
    if module is None:
        raise SimulationError(f"no module {top} ending in endmodule")
    return [statement.strip() for statement in module[1].split(";")]


def instances(text, top):
    """(cell, instance, connected) for every cell instance in the module top."""
    found = []
    for statement in _statements(text, top):
        match = re.fullmatch(r"([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)", statement, re.S)
        if match is None or match[1] in KEYWORDS:
            continue
        left = re.sub(r"\.\s*(\\\S+\s|[\w$]+)\s*\(\s*\)", "", match[3])
        found.append((match[1], match[2].strip(), bool(left.replace(",", "").strip())))
    return found


def _defined(texts):
    return {name for text in texts for name in re.findall(r"^\s*module\s+\\?([\w$]+)", text, re.M)}


def physical_stubs(netlist_text, top, models):
    """Empty modules for the cells that have no model, which must then have no connection."""
    known = _defined([netlist_text] + [path.read_text() for path in models])
    missing = set()
    for cell, name, connected in instances(netlist_text, top):
        if cell in known:
            continue
        if connected:
            raise SimulationError(f"{name}: cell {cell} has no Verilog model and is connected")
        missing.add(cell)
    return "".join(f"module {cell};\nendmodule\n" for cell in sorted(missing))


def bench_text(top, inputs, output, minterms, period_ns=PERIOD_NS):
    width = len(inputs)
    truth = sum(1 << minterm for minterm in set(minterms))

    # Y is checked early in each cycle, before that cycle's rising edge, so it still shows
    # the vector captured LATENCY + 1 cycles back.
    delays = [0.15 * period_ns, 0.1 * period_ns, 0.25 * period_ns, 0.5 * period_ns]
    check, apply, rise, fall = (f"{delay:g}" for delay in delays)
    ports = [".CLK(CLK)"] + [f".{name}(vector[{width - 1 - bit}])" for bit, name in enumerate(inputs)]
    ports.append(f".{output}(result)")
    last = (1 << width) + LATENCY + 1
    return "\n".join([
        "`timescale 1ns / 1ps",
        f"module {BENCH};",
        f"  localparam [{(1 << width) - 1}:0] TRUTH = {1 << width}'h{truth:x};",
        "  reg CLK = 1'b0;",
        f"  reg [{width - 1}:0] vector = {width}'d0;",
        f"  reg [{width - 1}:0] checked;",
        "  wire result;",
        "  integer cycle;",
        "",
        f"  {top} dut ({', '.join(ports)});",
        "",
        "  initial begin",
        '    $timeformat(-9, 3, " ns", 0);',
        f"    for (cycle = 0; cycle < {last}; cycle = cycle + 1) begin",
        f"      #{check};",
        f"      if (cycle > {LATENCY}) begin",
        f"        checked = cycle - {LATENCY + 1};",
        "        if (result !== TRUTH[checked]) begin",
        '          $display("MISMATCH %0d %b %b %b %t", checked, checked, result, TRUTH[checked], $realtime);',
        "          $finish;",
        "        end",
        "      end",
        f"      #{apply} vector = cycle;",
        f"      #{rise} CLK = 1'b1;",
        f"      #{fall} CLK = 1'b0;",
        "    end",
        f'    $display("CHECKED %0d", cycle - {LATENCY + 1});',
        "    $finish;",
        "  end",
        "endmodule",
        "",
    ])


def _run(command, log, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired as error:
        log.write_text(f"{' '.join(command)}\ntimed out after {HANG_SECONDS} s\n")
        raise SimulationError(f"{command[0]} did not end within {HANG_SECONDS} s") from error
    log.write_text(f"{' '.join(command)}\n{done.stdout}{done.stderr}")
    return done


def truth_table(netlist, minterms, out_dir, root, inputs, output, top, period_ns=PERIOD_NS):
    """Run every input vector through the module top in Icarus, with the specify delays of our models.

    The output must show the function of the vector captured two rising CLK edges earlier, and an
    unknown output is a mismatch.
    """
    netlist, out_dir, root = Path(netlist).resolve(), Path(out_dir).resolve(), Path(root).resolve()
    width = len(inputs)
    wrong = sorted(minterm for minterm in minterms if not 0 <= minterm < 1 << width)
    if wrong:
        raise SimulationError(f"minterm {wrong[0]} lies outside the {width} inputs")
    if not netlist.is_file():
        raise SimulationError(f"{netlist}: no netlist")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    models = sorted((root / "verilog").glob("*.v"))
    if not models:
        raise SimulationError(f"{root / 'verilog'}: no cell models")

    # BENCH
    out_dir.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    stubs = out_dir / "physical_cells.v"
    stubs.write_text(physical_stubs(text, top, models))
    bench = out_dir / f"{BENCH}.v"
    bench.write_text(bench_text(top, inputs, output, minterms, period_ns))

    # COMPILE
    compiled = out_dir / f"{BENCH}.vvp"
    compiled.unlink(missing_ok=True)
    command = ["iverilog", "-g2005", "-gspecify", "-s", BENCH, "-o", str(compiled), str(bench), str(netlist),
               *map(str, models), str(stubs)]
    done = _run(command, out_dir / "iverilog.log", out_dir)
    if done.returncode != 0 or not compiled.is_file():
        errors = [line for line in done.stderr.splitlines() if "error" in line.lower()] or done.stderr.splitlines()
        raise SimulationError(f"iverilog failed ({errors[0] if errors else f'exit {done.returncode}'}), "
                              f"see {out_dir / 'iverilog.log'}")

    # SIMULATE
    started = time.perf_counter()
    done = _run(["vvp", "-n", str(compiled)], out_dir / "vvp.log", out_dir)
    seconds = time.perf_counter() - started
    mismatch = re.search(r"^MISMATCH (\d+) ([01]+) (\S+) ([01]) +(.*)$", done.stdout, re.M)
    if mismatch:
        vector, bits, seen, wanted, when = mismatch.groups()
        raise SimulationError(f"vector {vector} ({''.join(inputs)} = {bits}): {output} is {seen} and F is {wanted}, "
                              f"at {when.strip()}")
    if done.returncode != 0:
        raise SimulationError(f"vvp failed with exit {done.returncode}, see {out_dir / 'vvp.log'}")
    end = re.search(r"^CHECKED (\d+)$", done.stdout, re.M)
    if end is None or int(end[1]) != 1 << width:
        raise SimulationError(f"the bench ended without checking all {1 << width} vectors, "
                              f"see {out_dir / 'vvp.log'}")
    return TruthTable(1 << width, period_ns, seconds)

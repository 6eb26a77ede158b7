"""Deck of ulm_tspc_dff_x1 shift chains, one for each clock ramp: chains.py 250p 375p 500p > DECK."""

import sys

PATTERN = "0110 1001 twice, each bit set 5 ns before the rising edge that takes it"
DATA = ("Vin q0 0 PWL(0 0 25n 0 25.02n {vdd} 65n {vdd} 65.02n 0 85n 0 85.02n {vdd} "
        "105n {vdd} 105.02n 0 145n 0 145.02n {vdd} 165n {vdd} 165.02n 0 185n 0 185.02n {vdd} "
        "225n {vdd} 225.02n 0 245n 0 245.02n {vdd} 265n {vdd} 265.02n 0 305n 0 305.02n {vdd})")
SCALE = {"p": 1, "n": 1000}

CHECKS = """\
* BIT CHECKS
* Stage k holds the bit taken k - 1 edges earlier. It is sampled 1 ns before the
* end of each clock phase, from the edge at which it first holds a bit of the pattern.
compose pattern values 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1
foreach ramp {ramps}
  let wrong_bits = 0
  let level_error = 0
  foreach stage 1 2 3 4 5 6 7 8
    let first = $stage - 1
    let edge = first
    while edge lt 16
      let expected = pattern[edge - first]
      let high_end = 50*(19 + 20*edge)
      let low_end = 50*(29 + 20*edge)
      let error_high = abs(r{{$ramp}}q{{$stage}}[high_end]/vdd[high_end] - expected)
      let error_low = abs(r{{$ramp}}q{{$stage}}[low_end]/vdd[low_end] - expected)
      let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
      if error_high gt level_error
        let level_error = error_high
      end
      if error_low gt level_error
        let level_error = error_low
      end
      let edge = edge + 1
    end
  end
  echo wrong_bits_{{$ramp}}ps = $&wrong_bits
  echo level_error_{{$ramp}}ps = $&level_error
end
"""


def picoseconds(ramp):
    """250p -> 250, 1.5n -> 1500."""
    number, unit = ramp[:-1], ramp[-1]
    if unit not in SCALE:
        raise SystemExit(f"chains.py: a ramp ends in p or n, not {ramp!r}")
    ps = float(number) * SCALE[unit]
    if ps != int(ps):
        raise SystemExit(f"chains.py: {ramp} is not a whole number of ps")
    return int(ps)


def deck(ramps):
    names = [picoseconds(r) for r in ramps]
    lines = [
        f"* Written by `python3 benches/flop/chains.py {' '.join(ramps)}`; edit that, not this deck.",
        "* ulm_tspc_dff_x1 extracted shift chains at 50 MHz, one for each clock ramp",
        "",
        "* DATA",
        f"* {PATTERN}",
        "Vdd vdd 0 {vdd}",
        DATA,
        "",
        "* CHAINS",
        "* Each chain has its own clock with full linear ramps, 0.8 ramp from 10% to 90%.",
        "* Chain rN is clocked with ramps of N ps.",
    ]
    for ramp, name in zip(ramps, names):
        clock = f"r{name}clk"
        lines.append(f"Vr{name}clk {clock} 0 PULSE(0 {{vdd}} 10n {ramp} {ramp} {{10n-{ramp}}} 20n)")
        for stage in range(1, 10):
            d = "q0" if stage == 1 else f"r{name}q{stage - 1}"
            lines.append(f"xr{name}s{stage} {d} {clock} r{name}q{stage} vdd 0 ulm_tspc_dff_x1")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "tran 20p 340n",
        "linearize",
        "",
        CHECKS.format(ramps=" ".join(str(n) for n in names)).rstrip("\n"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    sys.stdout.write(deck(sys.argv[1:]))

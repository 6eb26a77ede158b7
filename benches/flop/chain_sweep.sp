* Written by `python3 benches/flop/chains.py 250p 375p 500p 625p 750p 875p 1n 1.5n 2n 3n`; edit that, not this deck.
* ulm_tspc_dff_x1 extracted shift chains at 50 MHz, one for each clock ramp

* DATA
* 0110 1001 twice, each bit set 5 ns before the rising edge that takes it
Vdd vdd 0 {vdd}
Vin q0 0 PWL(0 0 25n 0 25.02n {vdd} 65n {vdd} 65.02n 0 85n 0 85.02n {vdd} 105n {vdd} 105.02n 0 145n 0 145.02n {vdd} 165n {vdd} 165.02n 0 185n 0 185.02n {vdd} 225n {vdd} 225.02n 0 245n 0 245.02n {vdd} 265n {vdd} 265.02n 0 305n 0 305.02n {vdd})

* CHAINS
* Each chain has its own clock with full linear ramps, 0.8 ramp from 10% to 90%.
* Chain rN is clocked with ramps of N ps.
Vr250clk r250clk 0 PULSE(0 {vdd} 10n 250p 250p {10n-250p} 20n)
xr250s1 q0 r250clk r250q1 vdd 0 ulm_tspc_dff_x1
xr250s2 r250q1 r250clk r250q2 vdd 0 ulm_tspc_dff_x1
xr250s3 r250q2 r250clk r250q3 vdd 0 ulm_tspc_dff_x1
xr250s4 r250q3 r250clk r250q4 vdd 0 ulm_tspc_dff_x1
xr250s5 r250q4 r250clk r250q5 vdd 0 ulm_tspc_dff_x1
xr250s6 r250q5 r250clk r250q6 vdd 0 ulm_tspc_dff_x1
xr250s7 r250q6 r250clk r250q7 vdd 0 ulm_tspc_dff_x1
xr250s8 r250q7 r250clk r250q8 vdd 0 ulm_tspc_dff_x1
xr250s9 r250q8 r250clk r250q9 vdd 0 ulm_tspc_dff_x1
Vr375clk r375clk 0 PULSE(0 {vdd} 10n 375p 375p {10n-375p} 20n)
xr375s1 q0 r375clk r375q1 vdd 0 ulm_tspc_dff_x1
xr375s2 r375q1 r375clk r375q2 vdd 0 ulm_tspc_dff_x1
xr375s3 r375q2 r375clk r375q3 vdd 0 ulm_tspc_dff_x1
xr375s4 r375q3 r375clk r375q4 vdd 0 ulm_tspc_dff_x1
xr375s5 r375q4 r375clk r375q5 vdd 0 ulm_tspc_dff_x1
xr375s6 r375q5 r375clk r375q6 vdd 0 ulm_tspc_dff_x1
xr375s7 r375q6 r375clk r375q7 vdd 0 ulm_tspc_dff_x1
xr375s8 r375q7 r375clk r375q8 vdd 0 ulm_tspc_dff_x1
xr375s9 r375q8 r375clk r375q9 vdd 0 ulm_tspc_dff_x1
Vr500clk r500clk 0 PULSE(0 {vdd} 10n 500p 500p {10n-500p} 20n)
xr500s1 q0 r500clk r500q1 vdd 0 ulm_tspc_dff_x1
xr500s2 r500q1 r500clk r500q2 vdd 0 ulm_tspc_dff_x1
xr500s3 r500q2 r500clk r500q3 vdd 0 ulm_tspc_dff_x1
xr500s4 r500q3 r500clk r500q4 vdd 0 ulm_tspc_dff_x1
xr500s5 r500q4 r500clk r500q5 vdd 0 ulm_tspc_dff_x1
xr500s6 r500q5 r500clk r500q6 vdd 0 ulm_tspc_dff_x1
xr500s7 r500q6 r500clk r500q7 vdd 0 ulm_tspc_dff_x1
xr500s8 r500q7 r500clk r500q8 vdd 0 ulm_tspc_dff_x1
xr500s9 r500q8 r500clk r500q9 vdd 0 ulm_tspc_dff_x1
Vr625clk r625clk 0 PULSE(0 {vdd} 10n 625p 625p {10n-625p} 20n)
xr625s1 q0 r625clk r625q1 vdd 0 ulm_tspc_dff_x1
xr625s2 r625q1 r625clk r625q2 vdd 0 ulm_tspc_dff_x1
xr625s3 r625q2 r625clk r625q3 vdd 0 ulm_tspc_dff_x1
xr625s4 r625q3 r625clk r625q4 vdd 0 ulm_tspc_dff_x1
xr625s5 r625q4 r625clk r625q5 vdd 0 ulm_tspc_dff_x1
xr625s6 r625q5 r625clk r625q6 vdd 0 ulm_tspc_dff_x1
xr625s7 r625q6 r625clk r625q7 vdd 0 ulm_tspc_dff_x1
xr625s8 r625q7 r625clk r625q8 vdd 0 ulm_tspc_dff_x1
xr625s9 r625q8 r625clk r625q9 vdd 0 ulm_tspc_dff_x1
Vr750clk r750clk 0 PULSE(0 {vdd} 10n 750p 750p {10n-750p} 20n)
xr750s1 q0 r750clk r750q1 vdd 0 ulm_tspc_dff_x1
xr750s2 r750q1 r750clk r750q2 vdd 0 ulm_tspc_dff_x1
xr750s3 r750q2 r750clk r750q3 vdd 0 ulm_tspc_dff_x1
xr750s4 r750q3 r750clk r750q4 vdd 0 ulm_tspc_dff_x1
xr750s5 r750q4 r750clk r750q5 vdd 0 ulm_tspc_dff_x1
xr750s6 r750q5 r750clk r750q6 vdd 0 ulm_tspc_dff_x1
xr750s7 r750q6 r750clk r750q7 vdd 0 ulm_tspc_dff_x1
xr750s8 r750q7 r750clk r750q8 vdd 0 ulm_tspc_dff_x1
xr750s9 r750q8 r750clk r750q9 vdd 0 ulm_tspc_dff_x1
Vr875clk r875clk 0 PULSE(0 {vdd} 10n 875p 875p {10n-875p} 20n)
xr875s1 q0 r875clk r875q1 vdd 0 ulm_tspc_dff_x1
xr875s2 r875q1 r875clk r875q2 vdd 0 ulm_tspc_dff_x1
xr875s3 r875q2 r875clk r875q3 vdd 0 ulm_tspc_dff_x1
xr875s4 r875q3 r875clk r875q4 vdd 0 ulm_tspc_dff_x1
xr875s5 r875q4 r875clk r875q5 vdd 0 ulm_tspc_dff_x1
xr875s6 r875q5 r875clk r875q6 vdd 0 ulm_tspc_dff_x1
xr875s7 r875q6 r875clk r875q7 vdd 0 ulm_tspc_dff_x1
xr875s8 r875q7 r875clk r875q8 vdd 0 ulm_tspc_dff_x1
xr875s9 r875q8 r875clk r875q9 vdd 0 ulm_tspc_dff_x1
Vr1000clk r1000clk 0 PULSE(0 {vdd} 10n 1n 1n {10n-1n} 20n)
xr1000s1 q0 r1000clk r1000q1 vdd 0 ulm_tspc_dff_x1
xr1000s2 r1000q1 r1000clk r1000q2 vdd 0 ulm_tspc_dff_x1
xr1000s3 r1000q2 r1000clk r1000q3 vdd 0 ulm_tspc_dff_x1
xr1000s4 r1000q3 r1000clk r1000q4 vdd 0 ulm_tspc_dff_x1
xr1000s5 r1000q4 r1000clk r1000q5 vdd 0 ulm_tspc_dff_x1
xr1000s6 r1000q5 r1000clk r1000q6 vdd 0 ulm_tspc_dff_x1
xr1000s7 r1000q6 r1000clk r1000q7 vdd 0 ulm_tspc_dff_x1
xr1000s8 r1000q7 r1000clk r1000q8 vdd 0 ulm_tspc_dff_x1
xr1000s9 r1000q8 r1000clk r1000q9 vdd 0 ulm_tspc_dff_x1
Vr1500clk r1500clk 0 PULSE(0 {vdd} 10n 1.5n 1.5n {10n-1.5n} 20n)
xr1500s1 q0 r1500clk r1500q1 vdd 0 ulm_tspc_dff_x1
xr1500s2 r1500q1 r1500clk r1500q2 vdd 0 ulm_tspc_dff_x1
xr1500s3 r1500q2 r1500clk r1500q3 vdd 0 ulm_tspc_dff_x1
xr1500s4 r1500q3 r1500clk r1500q4 vdd 0 ulm_tspc_dff_x1
xr1500s5 r1500q4 r1500clk r1500q5 vdd 0 ulm_tspc_dff_x1
xr1500s6 r1500q5 r1500clk r1500q6 vdd 0 ulm_tspc_dff_x1
xr1500s7 r1500q6 r1500clk r1500q7 vdd 0 ulm_tspc_dff_x1
xr1500s8 r1500q7 r1500clk r1500q8 vdd 0 ulm_tspc_dff_x1
xr1500s9 r1500q8 r1500clk r1500q9 vdd 0 ulm_tspc_dff_x1
Vr2000clk r2000clk 0 PULSE(0 {vdd} 10n 2n 2n {10n-2n} 20n)
xr2000s1 q0 r2000clk r2000q1 vdd 0 ulm_tspc_dff_x1
xr2000s2 r2000q1 r2000clk r2000q2 vdd 0 ulm_tspc_dff_x1
xr2000s3 r2000q2 r2000clk r2000q3 vdd 0 ulm_tspc_dff_x1
xr2000s4 r2000q3 r2000clk r2000q4 vdd 0 ulm_tspc_dff_x1
xr2000s5 r2000q4 r2000clk r2000q5 vdd 0 ulm_tspc_dff_x1
xr2000s6 r2000q5 r2000clk r2000q6 vdd 0 ulm_tspc_dff_x1
xr2000s7 r2000q6 r2000clk r2000q7 vdd 0 ulm_tspc_dff_x1
xr2000s8 r2000q7 r2000clk r2000q8 vdd 0 ulm_tspc_dff_x1
xr2000s9 r2000q8 r2000clk r2000q9 vdd 0 ulm_tspc_dff_x1
Vr3000clk r3000clk 0 PULSE(0 {vdd} 10n 3n 3n {10n-3n} 20n)
xr3000s1 q0 r3000clk r3000q1 vdd 0 ulm_tspc_dff_x1
xr3000s2 r3000q1 r3000clk r3000q2 vdd 0 ulm_tspc_dff_x1
xr3000s3 r3000q2 r3000clk r3000q3 vdd 0 ulm_tspc_dff_x1
xr3000s4 r3000q3 r3000clk r3000q4 vdd 0 ulm_tspc_dff_x1
xr3000s5 r3000q4 r3000clk r3000q5 vdd 0 ulm_tspc_dff_x1
xr3000s6 r3000q5 r3000clk r3000q6 vdd 0 ulm_tspc_dff_x1
xr3000s7 r3000q6 r3000clk r3000q7 vdd 0 ulm_tspc_dff_x1
xr3000s8 r3000q7 r3000clk r3000q8 vdd 0 ulm_tspc_dff_x1
xr3000s9 r3000q8 r3000clk r3000q9 vdd 0 ulm_tspc_dff_x1

.control
set num_threads=1
tran 20p 340n
linearize

* BIT CHECKS
* Stage k holds the bit taken k - 1 edges earlier. It is sampled 1 ns before the
* end of each clock phase, from the edge at which it first holds a bit of the pattern.
compose pattern values 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1
foreach ramp 250 375 500 625 750 875 1000 1500 2000 3000
  let wrong_bits = 0
  let level_error = 0
  foreach stage 1 2 3 4 5 6 7 8
    let first = $stage - 1
    let edge = first
    while edge lt 16
      let expected = pattern[edge - first]
      let high_end = 50*(19 + 20*edge)
      let low_end = 50*(29 + 20*edge)
      let error_high = abs(r{$ramp}q{$stage}[high_end]/vdd[high_end] - expected)
      let error_low = abs(r{$ramp}q{$stage}[low_end]/vdd[low_end] - expected)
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
  echo wrong_bits_{$ramp}ps = $&wrong_bits
  echo level_error_{$ramp}ps = $&level_error
end
.endc
.end

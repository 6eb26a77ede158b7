* Written by `python3 benches/flop/chains.py 1.1n 1.2n 1.3n 1.4n`; edit that, not this deck.
* ulm_tspc_dff_x1 extracted shift chains at 50 MHz, one for each clock ramp

* DATA
* 0110 1001 twice, each bit set 5 ns before the rising edge that takes it
Vdd vdd 0 {vdd}
Vin q0 0 PWL(0 0 25n 0 25.02n {vdd} 65n {vdd} 65.02n 0 85n 0 85.02n {vdd} 105n {vdd} 105.02n 0 145n 0 145.02n {vdd} 165n {vdd} 165.02n 0 185n 0 185.02n {vdd} 225n {vdd} 225.02n 0 245n 0 245.02n {vdd} 265n {vdd} 265.02n 0 305n 0 305.02n {vdd})

* CHAINS
* Each chain has its own clock with full linear ramps, 0.8 ramp from 10% to 90%.
* Chain rN is clocked with ramps of N ps.
Vr1100clk r1100clk 0 PULSE(0 {vdd} 10n 1.1n 1.1n {10n-1.1n} 20n)
xr1100s1 q0 r1100clk r1100q1 vdd 0 ulm_tspc_dff_x1
xr1100s2 r1100q1 r1100clk r1100q2 vdd 0 ulm_tspc_dff_x1
xr1100s3 r1100q2 r1100clk r1100q3 vdd 0 ulm_tspc_dff_x1
xr1100s4 r1100q3 r1100clk r1100q4 vdd 0 ulm_tspc_dff_x1
xr1100s5 r1100q4 r1100clk r1100q5 vdd 0 ulm_tspc_dff_x1
xr1100s6 r1100q5 r1100clk r1100q6 vdd 0 ulm_tspc_dff_x1
xr1100s7 r1100q6 r1100clk r1100q7 vdd 0 ulm_tspc_dff_x1
xr1100s8 r1100q7 r1100clk r1100q8 vdd 0 ulm_tspc_dff_x1
xr1100s9 r1100q8 r1100clk r1100q9 vdd 0 ulm_tspc_dff_x1
Vr1200clk r1200clk 0 PULSE(0 {vdd} 10n 1.2n 1.2n {10n-1.2n} 20n)
xr1200s1 q0 r1200clk r1200q1 vdd 0 ulm_tspc_dff_x1
xr1200s2 r1200q1 r1200clk r1200q2 vdd 0 ulm_tspc_dff_x1
xr1200s3 r1200q2 r1200clk r1200q3 vdd 0 ulm_tspc_dff_x1
xr1200s4 r1200q3 r1200clk r1200q4 vdd 0 ulm_tspc_dff_x1
xr1200s5 r1200q4 r1200clk r1200q5 vdd 0 ulm_tspc_dff_x1
xr1200s6 r1200q5 r1200clk r1200q6 vdd 0 ulm_tspc_dff_x1
xr1200s7 r1200q6 r1200clk r1200q7 vdd 0 ulm_tspc_dff_x1
xr1200s8 r1200q7 r1200clk r1200q8 vdd 0 ulm_tspc_dff_x1
xr1200s9 r1200q8 r1200clk r1200q9 vdd 0 ulm_tspc_dff_x1
Vr1300clk r1300clk 0 PULSE(0 {vdd} 10n 1.3n 1.3n {10n-1.3n} 20n)
xr1300s1 q0 r1300clk r1300q1 vdd 0 ulm_tspc_dff_x1
xr1300s2 r1300q1 r1300clk r1300q2 vdd 0 ulm_tspc_dff_x1
xr1300s3 r1300q2 r1300clk r1300q3 vdd 0 ulm_tspc_dff_x1
xr1300s4 r1300q3 r1300clk r1300q4 vdd 0 ulm_tspc_dff_x1
xr1300s5 r1300q4 r1300clk r1300q5 vdd 0 ulm_tspc_dff_x1
xr1300s6 r1300q5 r1300clk r1300q6 vdd 0 ulm_tspc_dff_x1
xr1300s7 r1300q6 r1300clk r1300q7 vdd 0 ulm_tspc_dff_x1
xr1300s8 r1300q7 r1300clk r1300q8 vdd 0 ulm_tspc_dff_x1
xr1300s9 r1300q8 r1300clk r1300q9 vdd 0 ulm_tspc_dff_x1
Vr1400clk r1400clk 0 PULSE(0 {vdd} 10n 1.4n 1.4n {10n-1.4n} 20n)
xr1400s1 q0 r1400clk r1400q1 vdd 0 ulm_tspc_dff_x1
xr1400s2 r1400q1 r1400clk r1400q2 vdd 0 ulm_tspc_dff_x1
xr1400s3 r1400q2 r1400clk r1400q3 vdd 0 ulm_tspc_dff_x1
xr1400s4 r1400q3 r1400clk r1400q4 vdd 0 ulm_tspc_dff_x1
xr1400s5 r1400q4 r1400clk r1400q5 vdd 0 ulm_tspc_dff_x1
xr1400s6 r1400q5 r1400clk r1400q6 vdd 0 ulm_tspc_dff_x1
xr1400s7 r1400q6 r1400clk r1400q7 vdd 0 ulm_tspc_dff_x1
xr1400s8 r1400q7 r1400clk r1400q8 vdd 0 ulm_tspc_dff_x1
xr1400s9 r1400q8 r1400clk r1400q9 vdd 0 ulm_tspc_dff_x1

.control
set num_threads=1
tran 20p 340n
linearize

* BIT CHECKS
* Stage k holds the bit taken k - 1 edges earlier. It is sampled 1 ns before the
* end of each clock phase, from the edge at which it first holds a bit of the pattern.
compose pattern values 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1
foreach ramp 1100 1200 1300 1400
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

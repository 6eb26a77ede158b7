* Written by `python3 benches/flop/chains.py 525p 550p 575p 600p`; edit that, not this deck.
* ulm_tspc_dff_x1 extracted shift chains at 50 MHz, one for each clock ramp

* DATA
* 0110 1001 twice, each bit set 5 ns before the rising edge that takes it
Vdd vdd 0 {vdd}
Vin q0 0 PWL(0 0 25n 0 25.02n {vdd} 65n {vdd} 65.02n 0 85n 0 85.02n {vdd} 105n {vdd} 105.02n 0 145n 0 145.02n {vdd} 165n {vdd} 165.02n 0 185n 0 185.02n {vdd} 225n {vdd} 225.02n 0 245n 0 245.02n {vdd} 265n {vdd} 265.02n 0 305n 0 305.02n {vdd})

* CHAINS
* Each chain has its own clock with full linear ramps, 0.8 ramp from 10% to 90%.
* Chain rN is clocked with ramps of N ps.
Vr525clk r525clk 0 PULSE(0 {vdd} 10n 525p 525p {10n-525p} 20n)
xr525s1 q0 r525clk r525q1 vdd 0 ulm_tspc_dff_x1
xr525s2 r525q1 r525clk r525q2 vdd 0 ulm_tspc_dff_x1
xr525s3 r525q2 r525clk r525q3 vdd 0 ulm_tspc_dff_x1
xr525s4 r525q3 r525clk r525q4 vdd 0 ulm_tspc_dff_x1
xr525s5 r525q4 r525clk r525q5 vdd 0 ulm_tspc_dff_x1
xr525s6 r525q5 r525clk r525q6 vdd 0 ulm_tspc_dff_x1
xr525s7 r525q6 r525clk r525q7 vdd 0 ulm_tspc_dff_x1
xr525s8 r525q7 r525clk r525q8 vdd 0 ulm_tspc_dff_x1
xr525s9 r525q8 r525clk r525q9 vdd 0 ulm_tspc_dff_x1
Vr550clk r550clk 0 PULSE(0 {vdd} 10n 550p 550p {10n-550p} 20n)
xr550s1 q0 r550clk r550q1 vdd 0 ulm_tspc_dff_x1
xr550s2 r550q1 r550clk r550q2 vdd 0 ulm_tspc_dff_x1
xr550s3 r550q2 r550clk r550q3 vdd 0 ulm_tspc_dff_x1
xr550s4 r550q3 r550clk r550q4 vdd 0 ulm_tspc_dff_x1
xr550s5 r550q4 r550clk r550q5 vdd 0 ulm_tspc_dff_x1
xr550s6 r550q5 r550clk r550q6 vdd 0 ulm_tspc_dff_x1
xr550s7 r550q6 r550clk r550q7 vdd 0 ulm_tspc_dff_x1
xr550s8 r550q7 r550clk r550q8 vdd 0 ulm_tspc_dff_x1
xr550s9 r550q8 r550clk r550q9 vdd 0 ulm_tspc_dff_x1
Vr575clk r575clk 0 PULSE(0 {vdd} 10n 575p 575p {10n-575p} 20n)
xr575s1 q0 r575clk r575q1 vdd 0 ulm_tspc_dff_x1
xr575s2 r575q1 r575clk r575q2 vdd 0 ulm_tspc_dff_x1
xr575s3 r575q2 r575clk r575q3 vdd 0 ulm_tspc_dff_x1
xr575s4 r575q3 r575clk r575q4 vdd 0 ulm_tspc_dff_x1
xr575s5 r575q4 r575clk r575q5 vdd 0 ulm_tspc_dff_x1
xr575s6 r575q5 r575clk r575q6 vdd 0 ulm_tspc_dff_x1
xr575s7 r575q6 r575clk r575q7 vdd 0 ulm_tspc_dff_x1
xr575s8 r575q7 r575clk r575q8 vdd 0 ulm_tspc_dff_x1
xr575s9 r575q8 r575clk r575q9 vdd 0 ulm_tspc_dff_x1
Vr600clk r600clk 0 PULSE(0 {vdd} 10n 600p 600p {10n-600p} 20n)
xr600s1 q0 r600clk r600q1 vdd 0 ulm_tspc_dff_x1
xr600s2 r600q1 r600clk r600q2 vdd 0 ulm_tspc_dff_x1
xr600s3 r600q2 r600clk r600q3 vdd 0 ulm_tspc_dff_x1
xr600s4 r600q3 r600clk r600q4 vdd 0 ulm_tspc_dff_x1
xr600s5 r600q4 r600clk r600q5 vdd 0 ulm_tspc_dff_x1
xr600s6 r600q5 r600clk r600q6 vdd 0 ulm_tspc_dff_x1
xr600s7 r600q6 r600clk r600q7 vdd 0 ulm_tspc_dff_x1
xr600s8 r600q7 r600clk r600q8 vdd 0 ulm_tspc_dff_x1
xr600s9 r600q8 r600clk r600q9 vdd 0 ulm_tspc_dff_x1

.control
set num_threads=1
tran 20p 340n
linearize

* BIT CHECKS
* Stage k holds the bit taken k - 1 edges earlier. It is sampled 1 ns before the
* end of each clock phase, from the edge at which it first holds a bit of the pattern.
compose pattern values 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1
foreach ramp 525 550 575 600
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

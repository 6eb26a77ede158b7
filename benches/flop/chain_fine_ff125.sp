* ulm_tspc_dff_x1 extracted shift chains at ff, 1.32 V, 125 C, clock ramps next to the failing one
.lib cornerMOSlv.lib mos_ff
.temp 125
.include ../../build/extracted/ulm_tspc_dff_x1.spice
.param vdd=1.32

* DATA
* 0110 1001 twice, each bit set 5 ns before the rising edge that takes it
Vdd vdd 0 {vdd}
Vin q0 0 PWL(0 0 25n 0 25.02n {vdd} 65n {vdd} 65.02n 0 85n 0 85.02n {vdd} 105n {vdd} 105.02n 0 145n 0 145.02n {vdd} 165n {vdd} 165.02n 0 185n 0 185.02n {vdd} 225n {vdd} 225.02n 0 245n 0 245.02n {vdd} 265n {vdd} 265.02n 0 305n 0 305.02n {vdd})

* CHAINS
* Each chain has its own clock with full linear ramps, 0.8 ramp from 10% to 90%.
Vr0clk r0clk 0 PULSE(0 {vdd} 10n 525p 525p {10n-525p} 20n)
xr0s1 q0 r0clk r0q1 vdd 0 ulm_tspc_dff_x1
xr0s2 r0q1 r0clk r0q2 vdd 0 ulm_tspc_dff_x1
xr0s3 r0q2 r0clk r0q3 vdd 0 ulm_tspc_dff_x1
xr0s4 r0q3 r0clk r0q4 vdd 0 ulm_tspc_dff_x1
xr0s5 r0q4 r0clk r0q5 vdd 0 ulm_tspc_dff_x1
xr0s6 r0q5 r0clk r0q6 vdd 0 ulm_tspc_dff_x1
xr0s7 r0q6 r0clk r0q7 vdd 0 ulm_tspc_dff_x1
xr0s8 r0q7 r0clk r0q8 vdd 0 ulm_tspc_dff_x1
xr0s9 r0q8 r0clk r0q9 vdd 0 ulm_tspc_dff_x1
Vr1clk r1clk 0 PULSE(0 {vdd} 10n 550p 550p {10n-550p} 20n)
xr1s1 q0 r1clk r1q1 vdd 0 ulm_tspc_dff_x1
xr1s2 r1q1 r1clk r1q2 vdd 0 ulm_tspc_dff_x1
xr1s3 r1q2 r1clk r1q3 vdd 0 ulm_tspc_dff_x1
xr1s4 r1q3 r1clk r1q4 vdd 0 ulm_tspc_dff_x1
xr1s5 r1q4 r1clk r1q5 vdd 0 ulm_tspc_dff_x1
xr1s6 r1q5 r1clk r1q6 vdd 0 ulm_tspc_dff_x1
xr1s7 r1q6 r1clk r1q7 vdd 0 ulm_tspc_dff_x1
xr1s8 r1q7 r1clk r1q8 vdd 0 ulm_tspc_dff_x1
xr1s9 r1q8 r1clk r1q9 vdd 0 ulm_tspc_dff_x1
Vr2clk r2clk 0 PULSE(0 {vdd} 10n 575p 575p {10n-575p} 20n)
xr2s1 q0 r2clk r2q1 vdd 0 ulm_tspc_dff_x1
xr2s2 r2q1 r2clk r2q2 vdd 0 ulm_tspc_dff_x1
xr2s3 r2q2 r2clk r2q3 vdd 0 ulm_tspc_dff_x1
xr2s4 r2q3 r2clk r2q4 vdd 0 ulm_tspc_dff_x1
xr2s5 r2q4 r2clk r2q5 vdd 0 ulm_tspc_dff_x1
xr2s6 r2q5 r2clk r2q6 vdd 0 ulm_tspc_dff_x1
xr2s7 r2q6 r2clk r2q7 vdd 0 ulm_tspc_dff_x1
xr2s8 r2q7 r2clk r2q8 vdd 0 ulm_tspc_dff_x1
xr2s9 r2q8 r2clk r2q9 vdd 0 ulm_tspc_dff_x1
Vr3clk r3clk 0 PULSE(0 {vdd} 10n 600p 600p {10n-600p} 20n)
xr3s1 q0 r3clk r3q1 vdd 0 ulm_tspc_dff_x1
xr3s2 r3q1 r3clk r3q2 vdd 0 ulm_tspc_dff_x1
xr3s3 r3q2 r3clk r3q3 vdd 0 ulm_tspc_dff_x1
xr3s4 r3q3 r3clk r3q4 vdd 0 ulm_tspc_dff_x1
xr3s5 r3q4 r3clk r3q5 vdd 0 ulm_tspc_dff_x1
xr3s6 r3q5 r3clk r3q6 vdd 0 ulm_tspc_dff_x1
xr3s7 r3q6 r3clk r3q7 vdd 0 ulm_tspc_dff_x1
xr3s8 r3q7 r3clk r3q8 vdd 0 ulm_tspc_dff_x1
xr3s9 r3q8 r3clk r3q9 vdd 0 ulm_tspc_dff_x1

.control
set num_threads=1
tran 20p 340n
linearize

* BIT CHECKS
* Stage k holds the bit taken k - 1 edges earlier. It is sampled 1 ns before the
* end of each clock phase, from the edge at which it first holds a bit of the pattern.
compose pattern values 0 1 1 0 1 0 0 1 0 1 1 0 1 0 0 1
let wrong_bits = 0
let level_error = 0
let edge = 0
while edge lt 16
  let expected = pattern[edge - 0]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r0q1[high_end]/vdd[high_end] - expected)
  let error_low = abs(r0q1[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 1
while edge lt 16
  let expected = pattern[edge - 1]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r0q2[high_end]/vdd[high_end] - expected)
  let error_low = abs(r0q2[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 2
while edge lt 16
  let expected = pattern[edge - 2]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r0q3[high_end]/vdd[high_end] - expected)
  let error_low = abs(r0q3[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 3
while edge lt 16
  let expected = pattern[edge - 3]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r0q4[high_end]/vdd[high_end] - expected)
  let error_low = abs(r0q4[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 4
while edge lt 16
  let expected = pattern[edge - 4]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r0q5[high_end]/vdd[high_end] - expected)
  let error_low = abs(r0q5[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 5
while edge lt 16
  let expected = pattern[edge - 5]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r0q6[high_end]/vdd[high_end] - expected)
  let error_low = abs(r0q6[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 6
while edge lt 16
  let expected = pattern[edge - 6]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r0q7[high_end]/vdd[high_end] - expected)
  let error_low = abs(r0q7[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 7
while edge lt 16
  let expected = pattern[edge - 7]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r0q8[high_end]/vdd[high_end] - expected)
  let error_low = abs(r0q8[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
echo ramp 525p wrong_bits $&wrong_bits level_error $&level_error
let wrong_bits = 0
let level_error = 0
let edge = 0
while edge lt 16
  let expected = pattern[edge - 0]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r1q1[high_end]/vdd[high_end] - expected)
  let error_low = abs(r1q1[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 1
while edge lt 16
  let expected = pattern[edge - 1]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r1q2[high_end]/vdd[high_end] - expected)
  let error_low = abs(r1q2[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 2
while edge lt 16
  let expected = pattern[edge - 2]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r1q3[high_end]/vdd[high_end] - expected)
  let error_low = abs(r1q3[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 3
while edge lt 16
  let expected = pattern[edge - 3]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r1q4[high_end]/vdd[high_end] - expected)
  let error_low = abs(r1q4[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 4
while edge lt 16
  let expected = pattern[edge - 4]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r1q5[high_end]/vdd[high_end] - expected)
  let error_low = abs(r1q5[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 5
while edge lt 16
  let expected = pattern[edge - 5]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r1q6[high_end]/vdd[high_end] - expected)
  let error_low = abs(r1q6[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 6
while edge lt 16
  let expected = pattern[edge - 6]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r1q7[high_end]/vdd[high_end] - expected)
  let error_low = abs(r1q7[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 7
while edge lt 16
  let expected = pattern[edge - 7]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r1q8[high_end]/vdd[high_end] - expected)
  let error_low = abs(r1q8[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
echo ramp 550p wrong_bits $&wrong_bits level_error $&level_error
let wrong_bits = 0
let level_error = 0
let edge = 0
while edge lt 16
  let expected = pattern[edge - 0]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r2q1[high_end]/vdd[high_end] - expected)
  let error_low = abs(r2q1[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 1
while edge lt 16
  let expected = pattern[edge - 1]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r2q2[high_end]/vdd[high_end] - expected)
  let error_low = abs(r2q2[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 2
while edge lt 16
  let expected = pattern[edge - 2]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r2q3[high_end]/vdd[high_end] - expected)
  let error_low = abs(r2q3[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 3
while edge lt 16
  let expected = pattern[edge - 3]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r2q4[high_end]/vdd[high_end] - expected)
  let error_low = abs(r2q4[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 4
while edge lt 16
  let expected = pattern[edge - 4]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r2q5[high_end]/vdd[high_end] - expected)
  let error_low = abs(r2q5[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 5
while edge lt 16
  let expected = pattern[edge - 5]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r2q6[high_end]/vdd[high_end] - expected)
  let error_low = abs(r2q6[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 6
while edge lt 16
  let expected = pattern[edge - 6]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r2q7[high_end]/vdd[high_end] - expected)
  let error_low = abs(r2q7[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 7
while edge lt 16
  let expected = pattern[edge - 7]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r2q8[high_end]/vdd[high_end] - expected)
  let error_low = abs(r2q8[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
echo ramp 575p wrong_bits $&wrong_bits level_error $&level_error
let wrong_bits = 0
let level_error = 0
let edge = 0
while edge lt 16
  let expected = pattern[edge - 0]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r3q1[high_end]/vdd[high_end] - expected)
  let error_low = abs(r3q1[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 1
while edge lt 16
  let expected = pattern[edge - 1]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r3q2[high_end]/vdd[high_end] - expected)
  let error_low = abs(r3q2[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 2
while edge lt 16
  let expected = pattern[edge - 2]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r3q3[high_end]/vdd[high_end] - expected)
  let error_low = abs(r3q3[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 3
while edge lt 16
  let expected = pattern[edge - 3]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r3q4[high_end]/vdd[high_end] - expected)
  let error_low = abs(r3q4[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 4
while edge lt 16
  let expected = pattern[edge - 4]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r3q5[high_end]/vdd[high_end] - expected)
  let error_low = abs(r3q5[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 5
while edge lt 16
  let expected = pattern[edge - 5]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r3q6[high_end]/vdd[high_end] - expected)
  let error_low = abs(r3q6[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 6
while edge lt 16
  let expected = pattern[edge - 6]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r3q7[high_end]/vdd[high_end] - expected)
  let error_low = abs(r3q7[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
let edge = 7
while edge lt 16
  let expected = pattern[edge - 7]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r3q8[high_end]/vdd[high_end] - expected)
  let error_low = abs(r3q8[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
echo ramp 600p wrong_bits $&wrong_bits level_error $&level_error
.endc
.end

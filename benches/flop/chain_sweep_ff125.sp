* ulm_tspc_dff_x1 extracted shift chains at ff, 1.32 V, 125 C, one for each clock ramp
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
Vr0clk r0clk 0 PULSE(0 {vdd} 10n 250p 250p {10n-250p} 20n)
xr0s1 q0 r0clk r0q1 vdd 0 ulm_tspc_dff_x1
xr0s2 r0q1 r0clk r0q2 vdd 0 ulm_tspc_dff_x1
xr0s3 r0q2 r0clk r0q3 vdd 0 ulm_tspc_dff_x1
xr0s4 r0q3 r0clk r0q4 vdd 0 ulm_tspc_dff_x1
xr0s5 r0q4 r0clk r0q5 vdd 0 ulm_tspc_dff_x1
xr0s6 r0q5 r0clk r0q6 vdd 0 ulm_tspc_dff_x1
xr0s7 r0q6 r0clk r0q7 vdd 0 ulm_tspc_dff_x1
xr0s8 r0q7 r0clk r0q8 vdd 0 ulm_tspc_dff_x1
xr0s9 r0q8 r0clk r0q9 vdd 0 ulm_tspc_dff_x1
Vr1clk r1clk 0 PULSE(0 {vdd} 10n 375p 375p {10n-375p} 20n)
xr1s1 q0 r1clk r1q1 vdd 0 ulm_tspc_dff_x1
xr1s2 r1q1 r1clk r1q2 vdd 0 ulm_tspc_dff_x1
xr1s3 r1q2 r1clk r1q3 vdd 0 ulm_tspc_dff_x1
xr1s4 r1q3 r1clk r1q4 vdd 0 ulm_tspc_dff_x1
xr1s5 r1q4 r1clk r1q5 vdd 0 ulm_tspc_dff_x1
xr1s6 r1q5 r1clk r1q6 vdd 0 ulm_tspc_dff_x1
xr1s7 r1q6 r1clk r1q7 vdd 0 ulm_tspc_dff_x1
xr1s8 r1q7 r1clk r1q8 vdd 0 ulm_tspc_dff_x1
xr1s9 r1q8 r1clk r1q9 vdd 0 ulm_tspc_dff_x1
Vr2clk r2clk 0 PULSE(0 {vdd} 10n 500p 500p {10n-500p} 20n)
xr2s1 q0 r2clk r2q1 vdd 0 ulm_tspc_dff_x1
xr2s2 r2q1 r2clk r2q2 vdd 0 ulm_tspc_dff_x1
xr2s3 r2q2 r2clk r2q3 vdd 0 ulm_tspc_dff_x1
xr2s4 r2q3 r2clk r2q4 vdd 0 ulm_tspc_dff_x1
xr2s5 r2q4 r2clk r2q5 vdd 0 ulm_tspc_dff_x1
xr2s6 r2q5 r2clk r2q6 vdd 0 ulm_tspc_dff_x1
xr2s7 r2q6 r2clk r2q7 vdd 0 ulm_tspc_dff_x1
xr2s8 r2q7 r2clk r2q8 vdd 0 ulm_tspc_dff_x1
xr2s9 r2q8 r2clk r2q9 vdd 0 ulm_tspc_dff_x1
Vr3clk r3clk 0 PULSE(0 {vdd} 10n 625p 625p {10n-625p} 20n)
xr3s1 q0 r3clk r3q1 vdd 0 ulm_tspc_dff_x1
xr3s2 r3q1 r3clk r3q2 vdd 0 ulm_tspc_dff_x1
xr3s3 r3q2 r3clk r3q3 vdd 0 ulm_tspc_dff_x1
xr3s4 r3q3 r3clk r3q4 vdd 0 ulm_tspc_dff_x1
xr3s5 r3q4 r3clk r3q5 vdd 0 ulm_tspc_dff_x1
xr3s6 r3q5 r3clk r3q6 vdd 0 ulm_tspc_dff_x1
xr3s7 r3q6 r3clk r3q7 vdd 0 ulm_tspc_dff_x1
xr3s8 r3q7 r3clk r3q8 vdd 0 ulm_tspc_dff_x1
xr3s9 r3q8 r3clk r3q9 vdd 0 ulm_tspc_dff_x1
Vr4clk r4clk 0 PULSE(0 {vdd} 10n 750p 750p {10n-750p} 20n)
xr4s1 q0 r4clk r4q1 vdd 0 ulm_tspc_dff_x1
xr4s2 r4q1 r4clk r4q2 vdd 0 ulm_tspc_dff_x1
xr4s3 r4q2 r4clk r4q3 vdd 0 ulm_tspc_dff_x1
xr4s4 r4q3 r4clk r4q4 vdd 0 ulm_tspc_dff_x1
xr4s5 r4q4 r4clk r4q5 vdd 0 ulm_tspc_dff_x1
xr4s6 r4q5 r4clk r4q6 vdd 0 ulm_tspc_dff_x1
xr4s7 r4q6 r4clk r4q7 vdd 0 ulm_tspc_dff_x1
xr4s8 r4q7 r4clk r4q8 vdd 0 ulm_tspc_dff_x1
xr4s9 r4q8 r4clk r4q9 vdd 0 ulm_tspc_dff_x1
Vr5clk r5clk 0 PULSE(0 {vdd} 10n 875p 875p {10n-875p} 20n)
xr5s1 q0 r5clk r5q1 vdd 0 ulm_tspc_dff_x1
xr5s2 r5q1 r5clk r5q2 vdd 0 ulm_tspc_dff_x1
xr5s3 r5q2 r5clk r5q3 vdd 0 ulm_tspc_dff_x1
xr5s4 r5q3 r5clk r5q4 vdd 0 ulm_tspc_dff_x1
xr5s5 r5q4 r5clk r5q5 vdd 0 ulm_tspc_dff_x1
xr5s6 r5q5 r5clk r5q6 vdd 0 ulm_tspc_dff_x1
xr5s7 r5q6 r5clk r5q7 vdd 0 ulm_tspc_dff_x1
xr5s8 r5q7 r5clk r5q8 vdd 0 ulm_tspc_dff_x1
xr5s9 r5q8 r5clk r5q9 vdd 0 ulm_tspc_dff_x1
Vr6clk r6clk 0 PULSE(0 {vdd} 10n 1n 1n {10n-1n} 20n)
xr6s1 q0 r6clk r6q1 vdd 0 ulm_tspc_dff_x1
xr6s2 r6q1 r6clk r6q2 vdd 0 ulm_tspc_dff_x1
xr6s3 r6q2 r6clk r6q3 vdd 0 ulm_tspc_dff_x1
xr6s4 r6q3 r6clk r6q4 vdd 0 ulm_tspc_dff_x1
xr6s5 r6q4 r6clk r6q5 vdd 0 ulm_tspc_dff_x1
xr6s6 r6q5 r6clk r6q6 vdd 0 ulm_tspc_dff_x1
xr6s7 r6q6 r6clk r6q7 vdd 0 ulm_tspc_dff_x1
xr6s8 r6q7 r6clk r6q8 vdd 0 ulm_tspc_dff_x1
xr6s9 r6q8 r6clk r6q9 vdd 0 ulm_tspc_dff_x1
Vr7clk r7clk 0 PULSE(0 {vdd} 10n 1.5n 1.5n {10n-1.5n} 20n)
xr7s1 q0 r7clk r7q1 vdd 0 ulm_tspc_dff_x1
xr7s2 r7q1 r7clk r7q2 vdd 0 ulm_tspc_dff_x1
xr7s3 r7q2 r7clk r7q3 vdd 0 ulm_tspc_dff_x1
xr7s4 r7q3 r7clk r7q4 vdd 0 ulm_tspc_dff_x1
xr7s5 r7q4 r7clk r7q5 vdd 0 ulm_tspc_dff_x1
xr7s6 r7q5 r7clk r7q6 vdd 0 ulm_tspc_dff_x1
xr7s7 r7q6 r7clk r7q7 vdd 0 ulm_tspc_dff_x1
xr7s8 r7q7 r7clk r7q8 vdd 0 ulm_tspc_dff_x1
xr7s9 r7q8 r7clk r7q9 vdd 0 ulm_tspc_dff_x1
Vr8clk r8clk 0 PULSE(0 {vdd} 10n 2n 2n {10n-2n} 20n)
xr8s1 q0 r8clk r8q1 vdd 0 ulm_tspc_dff_x1
xr8s2 r8q1 r8clk r8q2 vdd 0 ulm_tspc_dff_x1
xr8s3 r8q2 r8clk r8q3 vdd 0 ulm_tspc_dff_x1
xr8s4 r8q3 r8clk r8q4 vdd 0 ulm_tspc_dff_x1
xr8s5 r8q4 r8clk r8q5 vdd 0 ulm_tspc_dff_x1
xr8s6 r8q5 r8clk r8q6 vdd 0 ulm_tspc_dff_x1
xr8s7 r8q6 r8clk r8q7 vdd 0 ulm_tspc_dff_x1
xr8s8 r8q7 r8clk r8q8 vdd 0 ulm_tspc_dff_x1
xr8s9 r8q8 r8clk r8q9 vdd 0 ulm_tspc_dff_x1
Vr9clk r9clk 0 PULSE(0 {vdd} 10n 3n 3n {10n-3n} 20n)
xr9s1 q0 r9clk r9q1 vdd 0 ulm_tspc_dff_x1
xr9s2 r9q1 r9clk r9q2 vdd 0 ulm_tspc_dff_x1
xr9s3 r9q2 r9clk r9q3 vdd 0 ulm_tspc_dff_x1
xr9s4 r9q3 r9clk r9q4 vdd 0 ulm_tspc_dff_x1
xr9s5 r9q4 r9clk r9q5 vdd 0 ulm_tspc_dff_x1
xr9s6 r9q5 r9clk r9q6 vdd 0 ulm_tspc_dff_x1
xr9s7 r9q6 r9clk r9q7 vdd 0 ulm_tspc_dff_x1
xr9s8 r9q7 r9clk r9q8 vdd 0 ulm_tspc_dff_x1
xr9s9 r9q8 r9clk r9q9 vdd 0 ulm_tspc_dff_x1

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
echo ramp 250p wrong_bits $&wrong_bits level_error $&level_error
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
echo ramp 375p wrong_bits $&wrong_bits level_error $&level_error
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
echo ramp 500p wrong_bits $&wrong_bits level_error $&level_error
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
echo ramp 625p wrong_bits $&wrong_bits level_error $&level_error
let wrong_bits = 0
let level_error = 0
let edge = 0
while edge lt 16
  let expected = pattern[edge - 0]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r4q1[high_end]/vdd[high_end] - expected)
  let error_low = abs(r4q1[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r4q2[high_end]/vdd[high_end] - expected)
  let error_low = abs(r4q2[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r4q3[high_end]/vdd[high_end] - expected)
  let error_low = abs(r4q3[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r4q4[high_end]/vdd[high_end] - expected)
  let error_low = abs(r4q4[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r4q5[high_end]/vdd[high_end] - expected)
  let error_low = abs(r4q5[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r4q6[high_end]/vdd[high_end] - expected)
  let error_low = abs(r4q6[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r4q7[high_end]/vdd[high_end] - expected)
  let error_low = abs(r4q7[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r4q8[high_end]/vdd[high_end] - expected)
  let error_low = abs(r4q8[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
echo ramp 750p wrong_bits $&wrong_bits level_error $&level_error
let wrong_bits = 0
let level_error = 0
let edge = 0
while edge lt 16
  let expected = pattern[edge - 0]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r5q1[high_end]/vdd[high_end] - expected)
  let error_low = abs(r5q1[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r5q2[high_end]/vdd[high_end] - expected)
  let error_low = abs(r5q2[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r5q3[high_end]/vdd[high_end] - expected)
  let error_low = abs(r5q3[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r5q4[high_end]/vdd[high_end] - expected)
  let error_low = abs(r5q4[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r5q5[high_end]/vdd[high_end] - expected)
  let error_low = abs(r5q5[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r5q6[high_end]/vdd[high_end] - expected)
  let error_low = abs(r5q6[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r5q7[high_end]/vdd[high_end] - expected)
  let error_low = abs(r5q7[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r5q8[high_end]/vdd[high_end] - expected)
  let error_low = abs(r5q8[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
echo ramp 875p wrong_bits $&wrong_bits level_error $&level_error
let wrong_bits = 0
let level_error = 0
let edge = 0
while edge lt 16
  let expected = pattern[edge - 0]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r6q1[high_end]/vdd[high_end] - expected)
  let error_low = abs(r6q1[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r6q2[high_end]/vdd[high_end] - expected)
  let error_low = abs(r6q2[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r6q3[high_end]/vdd[high_end] - expected)
  let error_low = abs(r6q3[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r6q4[high_end]/vdd[high_end] - expected)
  let error_low = abs(r6q4[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r6q5[high_end]/vdd[high_end] - expected)
  let error_low = abs(r6q5[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r6q6[high_end]/vdd[high_end] - expected)
  let error_low = abs(r6q6[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r6q7[high_end]/vdd[high_end] - expected)
  let error_low = abs(r6q7[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r6q8[high_end]/vdd[high_end] - expected)
  let error_low = abs(r6q8[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
echo ramp 1n wrong_bits $&wrong_bits level_error $&level_error
let wrong_bits = 0
let level_error = 0
let edge = 0
while edge lt 16
  let expected = pattern[edge - 0]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r7q1[high_end]/vdd[high_end] - expected)
  let error_low = abs(r7q1[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r7q2[high_end]/vdd[high_end] - expected)
  let error_low = abs(r7q2[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r7q3[high_end]/vdd[high_end] - expected)
  let error_low = abs(r7q3[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r7q4[high_end]/vdd[high_end] - expected)
  let error_low = abs(r7q4[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r7q5[high_end]/vdd[high_end] - expected)
  let error_low = abs(r7q5[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r7q6[high_end]/vdd[high_end] - expected)
  let error_low = abs(r7q6[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r7q7[high_end]/vdd[high_end] - expected)
  let error_low = abs(r7q7[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r7q8[high_end]/vdd[high_end] - expected)
  let error_low = abs(r7q8[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
echo ramp 1.5n wrong_bits $&wrong_bits level_error $&level_error
let wrong_bits = 0
let level_error = 0
let edge = 0
while edge lt 16
  let expected = pattern[edge - 0]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r8q1[high_end]/vdd[high_end] - expected)
  let error_low = abs(r8q1[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r8q2[high_end]/vdd[high_end] - expected)
  let error_low = abs(r8q2[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r8q3[high_end]/vdd[high_end] - expected)
  let error_low = abs(r8q3[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r8q4[high_end]/vdd[high_end] - expected)
  let error_low = abs(r8q4[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r8q5[high_end]/vdd[high_end] - expected)
  let error_low = abs(r8q5[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r8q6[high_end]/vdd[high_end] - expected)
  let error_low = abs(r8q6[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r8q7[high_end]/vdd[high_end] - expected)
  let error_low = abs(r8q7[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r8q8[high_end]/vdd[high_end] - expected)
  let error_low = abs(r8q8[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
echo ramp 2n wrong_bits $&wrong_bits level_error $&level_error
let wrong_bits = 0
let level_error = 0
let edge = 0
while edge lt 16
  let expected = pattern[edge - 0]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(r9q1[high_end]/vdd[high_end] - expected)
  let error_low = abs(r9q1[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r9q2[high_end]/vdd[high_end] - expected)
  let error_low = abs(r9q2[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r9q3[high_end]/vdd[high_end] - expected)
  let error_low = abs(r9q3[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r9q4[high_end]/vdd[high_end] - expected)
  let error_low = abs(r9q4[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r9q5[high_end]/vdd[high_end] - expected)
  let error_low = abs(r9q5[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r9q6[high_end]/vdd[high_end] - expected)
  let error_low = abs(r9q6[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r9q7[high_end]/vdd[high_end] - expected)
  let error_low = abs(r9q7[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(r9q8[high_end]/vdd[high_end] - expected)
  let error_low = abs(r9q8[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
echo ramp 3n wrong_bits $&wrong_bits level_error $&level_error
.endc
.end

* ulm_tspc_dff_x1 shift chain of eight stages at 50 MHz with slow clock edges
* The clock edges are full linear ramps of 375 ps, the CLK max_transition of 300 ps
* from 10% to 90%.
.param ramp=375p

* DATA
* 0110 1001 twice, each bit set 5 ns before the rising edge that takes it
Vdd vdd 0 {vdd}
Vin q0 0 PWL(0 0 25n 0 25.02n {vdd} 65n {vdd} 65.02n 0 85n 0 85.02n {vdd} 105n {vdd} 105.02n 0 145n 0 145.02n {vdd} 165n {vdd} 165.02n 0 185n 0 185.02n {vdd} 225n {vdd} 225.02n 0 245n 0 245.02n {vdd} 265n {vdd} 265.02n 0 305n 0 305.02n {vdd})

* CHAIN
* The ninth stage only loads the eighth.
Vclk clk 0 PULSE(0 {vdd} 10n {ramp} {ramp} {10n-ramp} 20n)
xs1 q0 clk q1 vdd 0 ulm_tspc_dff_x1
xs2 q1 clk q2 vdd 0 ulm_tspc_dff_x1
xs3 q2 clk q3 vdd 0 ulm_tspc_dff_x1
xs4 q3 clk q4 vdd 0 ulm_tspc_dff_x1
xs5 q4 clk q5 vdd 0 ulm_tspc_dff_x1
xs6 q5 clk q6 vdd 0 ulm_tspc_dff_x1
xs7 q6 clk q7 vdd 0 ulm_tspc_dff_x1
xs8 q7 clk q8 vdd 0 ulm_tspc_dff_x1
xs9 q8 clk q9 vdd 0 ulm_tspc_dff_x1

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
  let expected = pattern[edge]
  let high_end = 50*(19 + 20*edge)
  let low_end = 50*(29 + 20*edge)
  let error_high = abs(q1[high_end]/vdd[high_end] - expected)
  let error_low = abs(q1[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(q2[high_end]/vdd[high_end] - expected)
  let error_low = abs(q2[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(q3[high_end]/vdd[high_end] - expected)
  let error_low = abs(q3[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(q4[high_end]/vdd[high_end] - expected)
  let error_low = abs(q4[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(q5[high_end]/vdd[high_end] - expected)
  let error_low = abs(q5[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(q6[high_end]/vdd[high_end] - expected)
  let error_low = abs(q6[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(q7[high_end]/vdd[high_end] - expected)
  let error_low = abs(q7[low_end]/vdd[low_end] - expected)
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
  let error_high = abs(q8[high_end]/vdd[high_end] - expected)
  let error_low = abs(q8[low_end]/vdd[low_end] - expected)
  let wrong_bits = wrong_bits + (error_high gt 0.5) + (error_low gt 0.5)
  if error_high gt level_error
    let level_error = error_high
  end
  if error_low gt level_error
    let level_error = error_low
  end
  let edge = edge + 1
end
print wrong_bits level_error
.endc
.end

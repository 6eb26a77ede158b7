* ulm_orp8_x1 evaluation and hold at 10 MHz
* Run by signoff sim signoff/ulm_design.toml orp8_hold --schematic, which supplies the models, corner, {vdd} and cells.

* SUPPLIES AND CLOCK
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 49.9375n 0.1250n 0.1250n 49.8750n 100n)

* INPUT SOURCES
* no input, one input (A0) and all eight, each held for two cycles, then single cycles
* Every input net carries 2.5 fF for two more ulm_orp8_x1 inputs and the wire, and Y carries 2.6 fF for two ulm_andp4_x1 inputs and the wire.
VS0 s0 0 PWL(0 {vdd} 201.000n {vdd} 201.020n 0 601.000n 0 601.020n {vdd} 701.000n {vdd} 701.020n 0 801.000n 0 801.020n {vdd} 901.000n {vdd} 901.020n 0 1001.000n 0 1001.020n {vdd})
VSX sx 0 PWL(0 {vdd} 401.000n {vdd} 401.020n 0 601.000n 0 601.020n {vdd} 901.000n {vdd} 901.020n 0 1001.000n 0 1001.020n {vdd})
XD0 s0 a0 vdd 0 ulm_inv_x1
CA0 a0 0 2.5f
XD1 sx a1 vdd 0 ulm_inv_x1
CA1 a1 0 2.5f
XD2 sx a2 vdd 0 ulm_inv_x1
CA2 a2 0 2.5f
XD3 sx a3 vdd 0 ulm_inv_x1
CA3 a3 0 2.5f
XD4 sx a4 vdd 0 ulm_inv_x1
CA4 a4 0 2.5f
XD5 sx a5 vdd 0 ulm_inv_x1
CA5 a5 0 2.5f
XD6 sx a6 vdd 0 ulm_inv_x1
CA6 a6 0 2.5f
XD7 sx a7 vdd 0 ulm_inv_x1
CA7 a7 0 2.5f

* CELL UNDER TEST
XDUT a0 a1 a2 a3 a4 a5 a6 a7 clk y vdd 0 ulm_orp8_x1
CY y 0 2.6f

.control
set num_threads=1
let vs = @vdd[dc]
let tol = 0.1*vs
tran 10p 1100n 0 100p

* Y AT THE END OF EVERY PHASE
let bad = 0
meas tran y_c0_eval find v(y) at=99.5n
let bad = bad + (abs(y_c0_eval - 0) gt tol)
meas tran y_c1_pre find v(y) at=149.5n
let bad = bad + (abs(y_c1_pre - 0) gt tol)
meas tran y_c1_eval find v(y) at=199.5n
let bad = bad + (abs(y_c1_eval - 0) gt tol)
meas tran y_c2_pre find v(y) at=249.5n
let bad = bad + (abs(y_c2_pre - 0) gt tol)
meas tran y_c2_eval find v(y) at=299.5n
let bad = bad + (abs(y_c2_eval - vs) gt tol)
meas tran y_c3_pre find v(y) at=349.5n
let bad = bad + (abs(y_c3_pre - vs) gt tol)
meas tran y_c3_eval find v(y) at=399.5n
let bad = bad + (abs(y_c3_eval - vs) gt tol)
meas tran y_c4_pre find v(y) at=449.5n
let bad = bad + (abs(y_c4_pre - vs) gt tol)
meas tran y_c4_eval find v(y) at=499.5n
let bad = bad + (abs(y_c4_eval - vs) gt tol)
meas tran y_c5_pre find v(y) at=549.5n
let bad = bad + (abs(y_c5_pre - vs) gt tol)
meas tran y_c5_eval find v(y) at=599.5n
let bad = bad + (abs(y_c5_eval - vs) gt tol)
meas tran y_c6_pre find v(y) at=649.5n
let bad = bad + (abs(y_c6_pre - vs) gt tol)
meas tran y_c6_eval find v(y) at=699.5n
let bad = bad + (abs(y_c6_eval - 0) gt tol)
meas tran y_c7_pre find v(y) at=749.5n
let bad = bad + (abs(y_c7_pre - 0) gt tol)
meas tran y_c7_eval find v(y) at=799.5n
let bad = bad + (abs(y_c7_eval - vs) gt tol)
meas tran y_c8_pre find v(y) at=849.5n
let bad = bad + (abs(y_c8_pre - vs) gt tol)
meas tran y_c8_eval find v(y) at=899.5n
let bad = bad + (abs(y_c8_eval - 0) gt tol)
meas tran y_c9_pre find v(y) at=949.5n
let bad = bad + (abs(y_c9_pre - 0) gt tol)
meas tran y_c9_eval find v(y) at=999.5n
let bad = bad + (abs(y_c9_eval - vs) gt tol)
meas tran y_c10_pre find v(y) at=1049.5n
let bad = bad + (abs(y_c10_pre - vs) gt tol)
meas tran y_c10_eval find v(y) at=1099.5n
let bad = bad + (abs(y_c10_eval - 0) gt tol)
print bad

* DROOP OF X WHILE HELD HIGH IN EVALUATION
meas tran x_start find v(xdut.x) at=151n
meas tran x_end find v(xdut.x) at=199.9n
meas tran x_min_eval min v(xdut.x) from=151n to=199.9n

* DROOP OF L WHILE HELD IN PRECHARGE
meas tran l0_start find v(xdut.l) at=201n
meas tran l0_end find v(xdut.l) at=249.9n
meas tran l1_start find v(xdut.l) at=401n
meas tran l1_end find v(xdut.l) at=449.9n
meas tran l1all_start find v(xdut.l) at=601n
meas tran l1all_end find v(xdut.l) at=649.9n
.endc
.end

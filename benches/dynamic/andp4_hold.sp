* ulm_andp4_x1 evaluation and hold at 10 MHz
* Run by signoff sim signoff/ulm_design.toml andp4_hold --schematic, which supplies the models, corner, {vdd} and cells.

* SUPPLIES AND CLOCK
VDD vdd 0 {vdd}
VCLK clk 0 PULSE({vdd} 0 49.9375n 0.1250n 0.1250n 49.8750n 100n)

* INPUT SOURCES
* no input at 0, one (A0) and all four, each held for two cycles, then single cycles
* Every input net carries 2.3 fF for one more ulm_andp4_x1 input and the wire, and Y carries 2.75 fF for three ulm_orp8_x1 inputs and the wire.
VS0 s0 0 PWL(0 0 201.000n 0 201.020n {vdd} 601.000n {vdd} 601.020n 0 701.000n 0 701.020n {vdd} 801.000n {vdd} 801.020n 0 901.000n 0 901.020n {vdd} 1001.000n {vdd} 1001.020n 0)
VSX sx 0 PWL(0 0 401.000n 0 401.020n {vdd} 601.000n {vdd} 601.020n 0 901.000n 0 901.020n {vdd} 1001.000n {vdd} 1001.020n 0)
XD0 s0 a0 vdd 0 ulm_inv_x1
CA0 a0 0 2.3f
XD1 sx a1 vdd 0 ulm_inv_x1
CA1 a1 0 2.3f
XD2 sx a2 vdd 0 ulm_inv_x1
CA2 a2 0 2.3f
XD3 sx a3 vdd 0 ulm_inv_x1
CA3 a3 0 2.3f

* CELL UNDER TEST
XDUT a0 a1 a2 a3 clk y vdd 0 ulm_andp4_x1
CY y 0 2.75f

.control
set num_threads=1
let vs = @vdd[dc]
let tol = 0.1*vs
tran 10p 1100n 0 100p

* Y AT THE END OF EVERY PHASE
let bad = 0
meas tran y_c0_eval find v(y) at=99.5n
let bad = bad + (abs(y_c0_eval - vs) gt tol)
meas tran y_c1_hold find v(y) at=149.5n
let bad = bad + (abs(y_c1_hold - vs) gt tol)
meas tran y_c1_eval find v(y) at=199.5n
let bad = bad + (abs(y_c1_eval - vs) gt tol)
meas tran y_c2_hold find v(y) at=249.5n
let bad = bad + (abs(y_c2_hold - vs) gt tol)
meas tran y_c2_eval find v(y) at=299.5n
let bad = bad + (abs(y_c2_eval - 0) gt tol)
meas tran y_c3_hold find v(y) at=349.5n
let bad = bad + (abs(y_c3_hold - 0) gt tol)
meas tran y_c3_eval find v(y) at=399.5n
let bad = bad + (abs(y_c3_eval - 0) gt tol)
meas tran y_c4_hold find v(y) at=449.5n
let bad = bad + (abs(y_c4_hold - 0) gt tol)
meas tran y_c4_eval find v(y) at=499.5n
let bad = bad + (abs(y_c4_eval - 0) gt tol)
meas tran y_c5_hold find v(y) at=549.5n
let bad = bad + (abs(y_c5_hold - 0) gt tol)
meas tran y_c5_eval find v(y) at=599.5n
let bad = bad + (abs(y_c5_eval - 0) gt tol)
meas tran y_c6_hold find v(y) at=649.5n
let bad = bad + (abs(y_c6_hold - 0) gt tol)
meas tran y_c6_eval find v(y) at=699.5n
let bad = bad + (abs(y_c6_eval - vs) gt tol)
meas tran y_c7_hold find v(y) at=749.5n
let bad = bad + (abs(y_c7_hold - vs) gt tol)
meas tran y_c7_eval find v(y) at=799.5n
let bad = bad + (abs(y_c7_eval - 0) gt tol)
meas tran y_c8_hold find v(y) at=849.5n
let bad = bad + (abs(y_c8_hold - 0) gt tol)
meas tran y_c8_eval find v(y) at=899.5n
let bad = bad + (abs(y_c8_eval - vs) gt tol)
meas tran y_c9_hold find v(y) at=949.5n
let bad = bad + (abs(y_c9_hold - vs) gt tol)
meas tran y_c9_eval find v(y) at=999.5n
let bad = bad + (abs(y_c9_eval - 0) gt tol)
meas tran y_c10_hold find v(y) at=1049.5n
let bad = bad + (abs(y_c10_hold - 0) gt tol)
meas tran y_c10_eval find v(y) at=1099.5n
let bad = bad + (abs(y_c10_eval - vs) gt tol)
print bad

* DROOP OF X WHILE HELD LOW IN EVALUATION
meas tran x_start find v(xdut.x) at=151n
meas tran x_end find v(xdut.x) at=199.9n
meas tran x_max_eval max v(xdut.x) from=151n to=199.9n

* DROOP OF L WHILE HELD IN THE HOLD PHASE
meas tran l1_start find v(xdut.l) at=201n
meas tran l1_end find v(xdut.l) at=249.9n
meas tran l0_start find v(xdut.l) at=401n
meas tran l0_end find v(xdut.l) at=449.9n
meas tran l0all_start find v(xdut.l) at=601n
meas tran l0all_end find v(xdut.l) at=649.9n
.endc
.end

* ulm_orp8_x1 inputs rising late in precharge onto a discharged foot
* Run by signoff sim signoff/ulm_design.toml orp8_share --schematic, which supplies the models, corner, {vdd} and cells.

* SUPPLIES AND CLOCK
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 4.9375n 0.1250n 0.1250n 4.8750n 10n)

* INPUT SOURCES
* Every case follows an evaluation with no input active, so L holds 0 and the foot is at 0.
* Every input net carries 2.5 fF for two more ulm_orp8_x1 inputs and the wire, and Y carries 2.6 fF for two ulm_andp4_x1 inputs and the wire.
VS0 s0 0 PWL(0 {vdd} 14.000n {vdd} 14.020n 0 21.000n 0 21.020n {vdd} 34.700n {vdd} 34.720n 0 41.000n 0 41.020n {vdd} 54.900n {vdd} 54.920n 0 61.000n 0 61.020n {vdd} 74.700n {vdd} 74.720n 0 81.000n 0 81.020n {vdd})
VSX sx 0 PWL(0 {vdd} 74.700n {vdd} 74.720n 0 81.000n 0 81.020n {vdd})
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
let half = 0.5*vs
tran 2p 90n 0 20p

* 1 input(s), 1.0 ns before the edge
meas tran x_min_c1 min v(xdut.x) from=14.0n to=14.9375n
meas tran x_edge_c1 find v(xdut.x) at=14.9375n
meas tran foot_edge_c1 find v(xdut.foot) at=14.9375n
meas tran l_max_c1 max v(xdut.l) from=14.0n to=14.9375n
meas tran y_max_c1 max v(y) from=14.0n to=14.9375n
meas tran y_end_c1 find v(y) at=19.9n
meas tran tpr_c1 trig v(clk) val=$&half td=14n rise=1 targ v(y) val=$&half td=14n rise=1
* 1 input(s), 0.3 ns before the edge
meas tran x_min_c3 min v(xdut.x) from=34.7n to=34.9375n
meas tran x_edge_c3 find v(xdut.x) at=34.9375n
meas tran foot_edge_c3 find v(xdut.foot) at=34.9375n
meas tran l_max_c3 max v(xdut.l) from=34.7n to=34.9375n
meas tran y_max_c3 max v(y) from=34.7n to=34.9375n
meas tran y_end_c3 find v(y) at=39.9n
meas tran tpr_c3 trig v(clk) val=$&half td=34n rise=1 targ v(y) val=$&half td=34n rise=1
* 1 input(s), 0.1 ns before the edge
meas tran x_min_c5 min v(xdut.x) from=54.9n to=54.9375n
meas tran x_edge_c5 find v(xdut.x) at=54.9375n
meas tran foot_edge_c5 find v(xdut.foot) at=54.9375n
meas tran l_max_c5 max v(xdut.l) from=54.9n to=54.9375n
meas tran y_max_c5 max v(y) from=54.9n to=54.9375n
meas tran y_end_c5 find v(y) at=59.9n
meas tran tpr_c5 trig v(clk) val=$&half td=54n rise=1 targ v(y) val=$&half td=54n rise=1
* 8 input(s), 0.3 ns before the edge
meas tran x_min_c7 min v(xdut.x) from=74.7n to=74.9375n
meas tran x_edge_c7 find v(xdut.x) at=74.9375n
meas tran foot_edge_c7 find v(xdut.foot) at=74.9375n
meas tran l_max_c7 max v(xdut.l) from=74.7n to=74.9375n
meas tran y_max_c7 max v(y) from=74.7n to=74.9375n
meas tran y_end_c7 find v(y) at=79.9n
meas tran tpr_c7 trig v(clk) val=$&half td=74n rise=1 targ v(y) val=$&half td=74n rise=1
.endc
.end

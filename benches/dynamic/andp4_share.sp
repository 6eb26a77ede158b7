* ulm_andp4_x1 inputs falling late in the hold onto a charged header
* Run by signoff sim signoff/ulm_design.toml andp4_share --schematic, which supplies the models, corner, {vdd} and cells.

* SUPPLIES AND CLOCK
VDD vdd 0 {vdd}
VCLK clk 0 PULSE({vdd} 0 4.9375n 0.1250n 0.1250n 4.8750n 10n)

* INPUT SOURCES
* Every case follows an evaluation with no input active, so L holds 1 and the header is at VDD.
* Every input net carries 2.3 fF for one more ulm_andp4_x1 input and the wire, and Y carries 2.75 fF for three ulm_orp8_x1 inputs and the wire.
VS0 s0 0 PWL(0 0 14.000n 0 14.020n {vdd} 21.000n {vdd} 21.020n 0 34.700n 0 34.720n {vdd} 41.000n {vdd} 41.020n 0 54.900n 0 54.920n {vdd} 61.000n {vdd} 61.020n 0 74.700n 0 74.720n {vdd} 81.000n {vdd} 81.020n 0)
VSX sx 0 PWL(0 0 74.700n 0 74.720n {vdd} 81.000n {vdd} 81.020n 0)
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
let half = 0.5*vs
tran 2p 90n 0 20p

* 1 input(s), 1.0 ns before the edge
meas tran x_max_c1 max v(xdut.x) from=14.0n to=14.9375n
meas tran x_edge_c1 find v(xdut.x) at=14.9375n
meas tran head_edge_c1 find v(xdut.head) at=14.9375n
meas tran l_min_c1 min v(xdut.l) from=14.0n to=14.9375n
meas tran y_min_c1 min v(y) from=14.0n to=14.9375n
meas tran y_end_c1 find v(y) at=19.9n
meas tran tpf_c1 trig v(clk) val=$&half td=14n fall=1 targ v(y) val=$&half td=14n fall=1
* 1 input(s), 0.3 ns before the edge
meas tran x_max_c3 max v(xdut.x) from=34.7n to=34.9375n
meas tran x_edge_c3 find v(xdut.x) at=34.9375n
meas tran head_edge_c3 find v(xdut.head) at=34.9375n
meas tran l_min_c3 min v(xdut.l) from=34.7n to=34.9375n
meas tran y_min_c3 min v(y) from=34.7n to=34.9375n
meas tran y_end_c3 find v(y) at=39.9n
meas tran tpf_c3 trig v(clk) val=$&half td=34n fall=1 targ v(y) val=$&half td=34n fall=1
* 1 input(s), 0.1 ns before the edge
meas tran x_max_c5 max v(xdut.x) from=54.9n to=54.9375n
meas tran x_edge_c5 find v(xdut.x) at=54.9375n
meas tran head_edge_c5 find v(xdut.head) at=54.9375n
meas tran l_min_c5 min v(xdut.l) from=54.9n to=54.9375n
meas tran y_min_c5 min v(y) from=54.9n to=54.9375n
meas tran y_end_c5 find v(y) at=59.9n
meas tran tpf_c5 trig v(clk) val=$&half td=54n fall=1 targ v(y) val=$&half td=54n fall=1
* 4 input(s), 0.3 ns before the edge
meas tran x_max_c7 max v(xdut.x) from=74.7n to=74.9375n
meas tran x_edge_c7 find v(xdut.x) at=74.9375n
meas tran head_edge_c7 find v(xdut.head) at=74.9375n
meas tran l_min_c7 min v(xdut.l) from=74.7n to=74.9375n
meas tran y_min_c7 min v(y) from=74.7n to=74.9375n
meas tran y_end_c7 find v(y) at=79.9n
meas tran tpf_c7 trig v(clk) val=$&half td=74n fall=1 targ v(y) val=$&half td=74n fall=1
.endc
.end

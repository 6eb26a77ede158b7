* ulm_andp4_x1 evaluation, hold, latch rise and head charge sharing at 10 MHz
* 380 ps ramps, a little slower than the CLK max_transition of a 375 ps ramp, because
* ngspice stopped on "timestep too small" in the P-block bench at exactly 375 ps
.param tedge=380p
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE({vdd} 0 50n {tedge} {tedge} {50n-tedge} 100n)

* INPUTS
* A0 falls 2 ns before the second evaluation, onto a head node left high
Va0 a0 0 PWL(0 {vdd} 148n {vdd} 148.1n 0 410n 0 410.1n {vdd})
Va1 a1 0 PWL(0 {vdd} 310n {vdd} 310.1n 0 410n 0 410.1n {vdd})

xdut a0 a1 a1 a1 clk y vdd 0 ulm_andp4_x1

* LOAD
* three N-block inputs and 2 fF of wire
xload y y y 0 0 0 0 0 clk yl vdd 0 ulm_orp8_x1
Cwire y 0 2f

.control
set num_threads=1
tran 10p 500n
let yf = v(y)/v(vdd)
let lf = v(xdut.l)/v(vdd)
let xf = v(xdut.x)/v(vdd)
meas tran y_none find yf at=99n
meas tran y_hold1 min yf from=100n to=150n
meas tran l_hold1 min lf from=100n to=150n
meas tran x_share max xf from=148n to=150n
meas tran y_one find yf at=199n
meas tran y_rise max yf from=250n to=260n
meas tran l_rise max lf from=250n to=260n
meas tran y_all find yf at=399n
meas tran y_hold0 max yf from=400n to=450n
meas tran y_back find yf at=499n
.endc
.end

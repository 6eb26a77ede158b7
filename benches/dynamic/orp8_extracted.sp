* ulm_orp8_x1 evaluation, hold, dip and foot charge sharing at 10 MHz
* 380 ps ramps, a little slower than the CLK max_transition of a 375 ps ramp, because
* ngspice stopped on "timestep too small" in the P-block bench at exactly 375 ps
.param tedge=380p
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 50n {tedge} {tedge} {50n-tedge} 100n)

* INPUTS
* A0 rises 2 ns before the second evaluation, onto a foot node left low
Va0 a0 0 PWL(0 0 148n 0 148.1n {vdd} 410n {vdd} 410.1n 0)
Va1 a1 0 PWL(0 0 310n 0 310.1n {vdd} 410n {vdd} 410.1n 0)

xdut a0 a1 a1 a1 a1 a1 a1 a1 clk y vdd 0 ulm_orp8_x1

* LOAD
* two P-block inputs and 2 fF of wire
xload y y vdd vdd clk yl vdd 0 ulm_andp4_x1
Cwire y 0 2f

.control
set num_threads=1
tran 10p 500n
let yf = v(y)/v(vdd)
let lf = v(xdut.l)/v(vdd)
let xf = v(xdut.x)/v(vdd)
meas tran y_none find yf at=99n
meas tran y_hold0 max yf from=100n to=150n
meas tran l_hold0 max lf from=100n to=150n
meas tran x_share min xf from=148n to=150n
meas tran y_one find yf at=199n
meas tran y_dip min yf from=250n to=260n
meas tran l_dip min lf from=250n to=260n
meas tran y_all find yf at=399n
meas tran y_hold1 min yf from=400n to=450n
meas tran y_back find yf at=499n
.endc
.end

* ulm_andp4_x1 at 10 MHz
* Run by signoff sim signoff/ulm_design.toml andp4_final --schematic, which supplies the models, corner, {vdd} and cells.

* SUPPLIES AND CLOCK
VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VLO lo 0 0
VCLK clk 0 PULSE({vdd} 0 50n 125p 125p 49.875n 100n)
VCLKL clkl 0 PULSE({vdd} 0 50n 125p 125p 49.875n 100n)

* INPUT DRIVERS
* Each input net carries two ulm_andp4_x1 inputs and 2 fF, and changes 1 ns after the rising edge.
VS0 s0 0 PWL(0 0 201n 0 201.02n {vdd} 401n {vdd} 401.02n 0 501n 0 501.02n {vdd} 701n {vdd} 701.02n 0)
XD0 s0 a0 vdd 0 ulm_inv_x1
VI0 a0 p0 0
CW0 a0 0 2f
VS1 s1 0 PWL(0 0 501n 0 501.02n {vdd} 701n {vdd} 701.02n 0)
XD1 s1 a1 vdd 0 ulm_inv_x1
VI1 a1 p1 0
CW1 a1 0 2f
VS2 s2 0 PWL(0 0 501n 0 501.02n {vdd} 701n {vdd} 701.02n 0)
XD2 s2 a2 vdd 0 ulm_inv_x1
VI2 a2 p2 0
CW2 a2 0 2f
VS3 s3 0 PWL(0 0 501n 0 501.02n {vdd} 701n {vdd} 701.02n 0)
XD3 s3 a3 vdd 0 ulm_inv_x1
VI3 a3 p3 0
CW3 a3 0 2f

* CELL UNDER TEST
XDUT p0 p1 p2 p3 clk y vdut 0 ulm_andp4_x1

* LOADS
XLI1 a0 a1 a2 a3 clkl yl1 vdd 0 ulm_andp4_x1
XLO1 y lo lo lo lo lo lo lo clkl z1 vdd 0 ulm_orp8_x1
XLO2 y lo lo lo lo lo lo lo clkl z2 vdd 0 ulm_orp8_x1
XLO3 y lo lo lo lo lo lo lo clkl z3 vdd 0 ulm_orp8_x1
CY y 0 2f

* UNLOADED COPY FOR LEAKAGE
* Its inputs come from ideal sources, so that gate current of loads and drivers stays out of its supply.
VLK vlk 0 {vdd}
VHI hi 0 {vdd}
VLKA0 lka0 0 PWL(0 {vdd} 201n {vdd} 201.02n 0)
XLK lka0 hi hi hi clkl lky vlk 0 ulm_andp4_x1

.control
set num_threads=1
let vs = @vdd[dc]
let half = 0.5*vs
let low = 0.1*vs
let high = 0.9*vs
tran 10p 900n 0 100p

* CLK TO Y
meas tran tp_fall_one trig v(clk) val=$&half td=240n fall=1 targ v(y) val=$&half td=240n fall=1
meas tran tp_rise_one trig v(clk) val=$&half td=440n fall=1 targ v(y) val=$&half td=440n rise=1
meas tran tp_fall_all trig v(clk) val=$&half td=540n fall=1 targ v(y) val=$&half td=540n fall=1
meas tran tp_rise_all trig v(clk) val=$&half td=740n fall=1 targ v(y) val=$&half td=740n rise=1
meas tran tf_y trig v(y) val=$&high td=240n fall=1 targ v(y) val=$&low td=240n fall=1
meas tran tr_y trig v(y) val=$&low td=440n rise=1 targ v(y) val=$&high td=440n rise=1

* CHARGE PER CYCLE
meas tran qvdd1 integ i(vdut) from=100n to=200n
meas tran qclk1 integ i(vclk) from=100n to=101n
meas tran qvdd2 integ i(vdut) from=200n to=300n
meas tran qclk2 integ i(vclk) from=200n to=201n
meas tran qvdd3 integ i(vdut) from=300n to=400n
meas tran qclk3 integ i(vclk) from=300n to=301n
meas tran qvdd4 integ i(vdut) from=400n to=500n
meas tran qclk4 integ i(vclk) from=400n to=401n
meas tran qvdd5 integ i(vdut) from=500n to=600n
meas tran qclk5 integ i(vclk) from=500n to=501n
meas tran qvdd6 integ i(vdut) from=600n to=700n
meas tran qclk6 integ i(vclk) from=600n to=601n
meas tran qvdd7 integ i(vdut) from=700n to=800n
meas tran qclk7 integ i(vclk) from=700n to=701n
meas tran qvdd8 integ i(vdut) from=800n to=900n
meas tran qclk8 integ i(vclk) from=800n to=801n
meas tran qin4 integ i(vi0) from=401n to=403n
meas tran qin7_0 integ i(vi0) from=701n to=703n
meas tran qin7_1 integ i(vi1) from=701n to=703n
meas tran qin7_2 integ i(vi2) from=701n to=703n
meas tran qin7_3 integ i(vi3) from=701n to=703n

* BUMP AT THE START OF EVALUATION
meas tran l_bump_one max v(xdut.l) from=350n to=352n
meas tran y_bump_one max v(y) from=350n to=352n
meas tran l_bump_all max v(xdut.l) from=650n to=652n
meas tran y_bump_all max v(y) from=650n to=652n

* DROOP OVER 50 NS
meas tran x_held_start find v(xdut.x) at=151n
meas tran x_held_end find v(xdut.x) at=199.9n
meas tran l_held1_min min v(xdut.l) from=200n to=250n
meas tran l_held0_start find v(xdut.l) at=401n
meas tran l_held0_end find v(xdut.l) at=449.9n

* LEAKAGE AT THE END OF HELD PHASES
meas tran i_y1_clk1 avg i(vlk) from=140n to=150n
meas tran i_y1_clk0 avg i(vlk) from=190n to=200n
meas tran i_y0_clk1 avg i(vlk) from=340n to=350n
meas tran i_y0_clk0 avg i(vlk) from=390n to=400n

* ENERGY IN FJ
let e_held1_vdd = -1e15*vs*qvdd1
let e_held1_clk = -1e15*vs*qclk1
let e_held0_vdd = -1e15*vs*qvdd3
let e_held0_clk = -1e15*vs*qclk3
let e_held0all_vdd = -1e15*vs*qvdd6
let e_held0all_clk = -1e15*vs*qclk6
let e_fall_vdd = -1e15*vs*qvdd2
let e_fall_clk = -1e15*vs*qclk2
let e_rise_vdd = -1e15*vs*qvdd4
let e_rise_clk = -1e15*vs*qclk4
let e_rise_in = 1e15*vs*qin4
let e_fallall_vdd = -1e15*vs*qvdd5
let e_fallall_clk = -1e15*vs*qclk5
let e_riseall_vdd = -1e15*vs*qvdd7
let e_riseall_clk = -1e15*vs*qclk7
let e_riseall_in = 1e15*vs*(qin7_0+qin7_1+qin7_2+qin7_3)
let e_toggle = (e_rise_vdd+e_rise_clk+e_rise_in+e_fall_vdd+e_fall_clk)/2
let leak_pa = -1e12*(i_y0_clk0+i_y0_clk1+i_y1_clk0+i_y1_clk1)/4
print e_held1_vdd e_held1_clk e_held0_vdd e_held0_clk e_held0all_vdd e_held0all_clk
print e_fall_vdd e_fall_clk e_rise_vdd e_rise_clk e_rise_in
print e_fallall_vdd e_fallall_clk e_riseall_vdd e_riseall_clk e_riseall_in e_toggle leak_pa
.endc
.end

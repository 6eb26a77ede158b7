* ulm_orp8_x1 at 10 MHz
* Run by signoff sim signoff/ulm_design.toml orp8_final --schematic, which supplies the models, corner, {vdd} and cells.

* SUPPLIES AND CLOCK
VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VLO lo 0 0
VCLK clk 0 PULSE(0 {vdd} 50n 125p 125p 49.875n 100n)
VCLKL clkl 0 PULSE(0 {vdd} 50n 125p 125p 49.875n 100n)

* INPUT DRIVERS
* Each input net carries three ulm_orp8_x1 inputs and 2 fF, and changes 1 ns into the precharge.
VS0 s0 0 PWL(0 {vdd} 201n {vdd} 201.02n 0 401n 0 401.02n {vdd} 501n {vdd} 501.02n 0 701n 0 701.02n {vdd})
XD0 s0 a0 vdd 0 ulm_inv_x1
VI0 a0 p0 0
CW0 a0 0 2f
VS1 s1 0 PWL(0 {vdd} 501n {vdd} 501.02n 0 701n 0 701.02n {vdd})
XD1 s1 a1 vdd 0 ulm_inv_x1
VI1 a1 p1 0
CW1 a1 0 2f
VS2 s2 0 PWL(0 {vdd} 501n {vdd} 501.02n 0 701n 0 701.02n {vdd})
XD2 s2 a2 vdd 0 ulm_inv_x1
VI2 a2 p2 0
CW2 a2 0 2f
VS3 s3 0 PWL(0 {vdd} 501n {vdd} 501.02n 0 701n 0 701.02n {vdd})
XD3 s3 a3 vdd 0 ulm_inv_x1
VI3 a3 p3 0
CW3 a3 0 2f
VS4 s4 0 PWL(0 {vdd} 501n {vdd} 501.02n 0 701n 0 701.02n {vdd})
XD4 s4 a4 vdd 0 ulm_inv_x1
VI4 a4 p4 0
CW4 a4 0 2f
VS5 s5 0 PWL(0 {vdd} 501n {vdd} 501.02n 0 701n 0 701.02n {vdd})
XD5 s5 a5 vdd 0 ulm_inv_x1
VI5 a5 p5 0
CW5 a5 0 2f
VS6 s6 0 PWL(0 {vdd} 501n {vdd} 501.02n 0 701n 0 701.02n {vdd})
XD6 s6 a6 vdd 0 ulm_inv_x1
VI6 a6 p6 0
CW6 a6 0 2f
VS7 s7 0 PWL(0 {vdd} 501n {vdd} 501.02n 0 701n 0 701.02n {vdd})
XD7 s7 a7 vdd 0 ulm_inv_x1
VI7 a7 p7 0
CW7 a7 0 2f

* CELL UNDER TEST
XDUT p0 p1 p2 p3 p4 p5 p6 p7 clk y vdut 0 ulm_orp8_x1

* LOADS
XLI1 a0 a1 a2 a3 a4 a5 a6 a7 clkl yl1 vdd 0 ulm_orp8_x1
XLI2 a0 a1 a2 a3 a4 a5 a6 a7 clkl yl2 vdd 0 ulm_orp8_x1
XLO1 y vdd vdd vdd clkl z1 vdd 0 ulm_andp4_x1
XLO2 y vdd vdd vdd clkl z2 vdd 0 ulm_andp4_x1
CY y 0 2f

* UNLOADED COPY FOR LEAKAGE
* Its inputs come from ideal sources, so that gate current of loads and drivers stays out of its supply.
VLK vlk 0 {vdd}
VLKA0 lka0 0 PWL(0 0 201n 0 201.02n {vdd})
XLK lka0 lo lo lo lo lo lo lo clkl lky vlk 0 ulm_orp8_x1

.control
set num_threads=1
let vs = @vdd[dc]
let half = 0.5*vs
let low = 0.1*vs
let high = 0.9*vs
tran 10p 900n 0 100p

* CLK TO Y
meas tran tp_rise_one trig v(clk) val=$&half td=240n rise=1 targ v(y) val=$&half td=240n rise=1
meas tran tp_fall_one trig v(clk) val=$&half td=440n rise=1 targ v(y) val=$&half td=440n fall=1
meas tran tp_rise_all trig v(clk) val=$&half td=540n rise=1 targ v(y) val=$&half td=540n rise=1
meas tran tp_fall_all trig v(clk) val=$&half td=740n rise=1 targ v(y) val=$&half td=740n fall=1
meas tran tr_y trig v(y) val=$&low td=240n rise=1 targ v(y) val=$&high td=240n rise=1
meas tran tf_y trig v(y) val=$&high td=440n fall=1 targ v(y) val=$&low td=440n fall=1

* CHARGE PER CYCLE
meas tran qvdd1 integ i(vdut) from=100n to=200n
meas tran qclk1 integ i(vclk) from=150n to=151n
meas tran qvdd2 integ i(vdut) from=200n to=300n
meas tran qclk2 integ i(vclk) from=250n to=251n
meas tran qvdd3 integ i(vdut) from=300n to=400n
meas tran qclk3 integ i(vclk) from=350n to=351n
meas tran qvdd4 integ i(vdut) from=400n to=500n
meas tran qclk4 integ i(vclk) from=450n to=451n
meas tran qvdd5 integ i(vdut) from=500n to=600n
meas tran qclk5 integ i(vclk) from=550n to=551n
meas tran qvdd6 integ i(vdut) from=600n to=700n
meas tran qclk6 integ i(vclk) from=650n to=651n
meas tran qvdd7 integ i(vdut) from=700n to=800n
meas tran qclk7 integ i(vclk) from=750n to=751n
meas tran qvdd8 integ i(vdut) from=800n to=900n
meas tran qclk8 integ i(vclk) from=850n to=851n
meas tran qin2 integ i(vi0) from=201n to=203n
meas tran qin5_0 integ i(vi0) from=501n to=503n
meas tran qin5_1 integ i(vi1) from=501n to=503n
meas tran qin5_2 integ i(vi2) from=501n to=503n
meas tran qin5_3 integ i(vi3) from=501n to=503n
meas tran qin5_4 integ i(vi4) from=501n to=503n
meas tran qin5_5 integ i(vi5) from=501n to=503n
meas tran qin5_6 integ i(vi6) from=501n to=503n
meas tran qin5_7 integ i(vi7) from=501n to=503n

* DIP AT THE START OF EVALUATION
meas tran l_dip_one min v(xdut.l) from=350n to=352n
meas tran y_dip_one min v(y) from=350n to=352n
meas tran l_dip_all min v(xdut.l) from=650n to=652n
meas tran y_dip_all min v(y) from=650n to=652n

* DROOP OVER 50 NS
meas tran x_held_start find v(xdut.x) at=151n
meas tran x_held_end find v(xdut.x) at=199.9n
meas tran l_held0_max max v(xdut.l) from=200n to=250n
meas tran l_held1_start find v(xdut.l) at=401n
meas tran l_held1_end find v(xdut.l) at=449.9n

* LEAKAGE AT THE END OF HELD PHASES
meas tran i_y0_clk0 avg i(vlk) from=140n to=150n
meas tran i_y0_clk1 avg i(vlk) from=190n to=200n
meas tran i_y1_clk0 avg i(vlk) from=340n to=350n
meas tran i_y1_clk1 avg i(vlk) from=390n to=400n

* ENERGY IN FJ
let e_held0_vdd = -1e15*vs*qvdd1
let e_held0_clk = -1e15*vs*qclk1
let e_held1_vdd = -1e15*vs*qvdd3
let e_held1_clk = -1e15*vs*qclk3
let e_held1all_vdd = -1e15*vs*qvdd6
let e_held1all_clk = -1e15*vs*qclk6
let e_rise_vdd = -1e15*vs*qvdd2
let e_rise_clk = -1e15*vs*qclk2
let e_rise_in = 1e15*vs*qin2
let e_fall_vdd = -1e15*vs*qvdd4
let e_fall_clk = -1e15*vs*qclk4
let e_riseall_vdd = -1e15*vs*qvdd5
let e_riseall_clk = -1e15*vs*qclk5
let e_riseall_in = 1e15*vs*(qin5_0+qin5_1+qin5_2+qin5_3+qin5_4+qin5_5+qin5_6+qin5_7)
let e_fallall_vdd = -1e15*vs*qvdd7
let e_fallall_clk = -1e15*vs*qclk7
let e_toggle = (e_rise_vdd+e_rise_clk+e_rise_in+e_fall_vdd+e_fall_clk)/2
let leak_pa = -1e12*(i_y0_clk0+i_y0_clk1+i_y1_clk0+i_y1_clk1)/4
print e_held0_vdd e_held0_clk e_held1_vdd e_held1_clk e_held1all_vdd e_held1all_clk
print e_rise_vdd e_rise_clk e_rise_in e_fall_vdd e_fall_clk
print e_riseall_vdd e_riseall_clk e_riseall_in e_fallall_vdd e_fallall_clk e_toggle leak_pa
.endc
.end

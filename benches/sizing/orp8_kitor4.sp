* sg13g2_or4_1 in the ulm_orp8_x1 bench at 10 MHz
* Run by signoff sim signoff/ulm_design.toml orp8_kitor4 --schematic, which supplies the models, corner, {vdd} and cells.

* SUPPLIES AND LOAD CLOCK
VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VLO lo 0 0
VCLKL clkl 0 PULSE(0 {vdd} 50n 125p 125p 49.875n 100n)

* INPUT DRIVERS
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

* CELL UNDER TEST
XDUT y p0 p1 p2 p3 vdut 0 sg13g2_or4_1

* LOADS
XLI1 a0 a1 a2 a3 lo lo lo lo clkl yl1 vdd 0 ulm_orp8_x1
XLI2 a0 a1 a2 a3 lo lo lo lo clkl yl2 vdd 0 ulm_orp8_x1
XLO1 y vdd vdd vdd clkl z1 vdd 0 ulm_andp4_x1
XLO2 y vdd vdd vdd clkl z2 vdd 0 ulm_andp4_x1
CY y 0 2f

* STANDALONE COPY FOR LEAKAGE
VLK vlk 0 {vdd}
VLKA lka 0 0
VLKB lkb 0 0
XLK lky lka lkb lkb lkb vlk 0 sg13g2_or4_1

.control
set num_threads=1
let vs = @vdd[dc]
let half = 0.5*vs
let low = 0.1*vs
let high = 0.9*vs
tran 10p 900n 0 100p

* INPUT TO OUTPUT
meas tran tp_rise_one trig v(a0) val=$&half td=190n rise=1 targ v(y) val=$&half td=190n rise=1
meas tran tp_fall_one trig v(a0) val=$&half td=390n fall=1 targ v(y) val=$&half td=390n fall=1
meas tran tp_rise_all trig v(a0) val=$&half td=490n rise=1 targ v(y) val=$&half td=490n rise=1
meas tran tp_fall_all trig v(a3) val=$&half td=690n fall=1 targ v(y) val=$&half td=690n fall=1
meas tran tr_y trig v(y) val=$&low td=200n rise=1 targ v(y) val=$&high td=200n rise=1
meas tran tf_y trig v(y) val=$&high td=200n fall=1 targ v(y) val=$&low td=200n fall=1

* CHARGE PER CYCLE
meas tran qvdd1 integ i(vdut) from=100n to=200n
meas tran qvdd2 integ i(vdut) from=200n to=300n
meas tran qvdd3 integ i(vdut) from=300n to=400n
meas tran qvdd4 integ i(vdut) from=400n to=500n
meas tran qvdd5 integ i(vdut) from=500n to=600n
meas tran qvdd6 integ i(vdut) from=600n to=700n
meas tran qvdd7 integ i(vdut) from=700n to=800n
meas tran qvdd8 integ i(vdut) from=800n to=900n
meas tran qin2 integ i(vi0) from=201n to=203n
meas tran qin5_0 integ i(vi0) from=501n to=503n
meas tran qin5_1 integ i(vi1) from=501n to=503n
meas tran qin5_2 integ i(vi2) from=501n to=503n
meas tran qin5_3 integ i(vi3) from=501n to=503n

* ENERGY IN FJ
let e_held0_vdd = -1e15*vs*qvdd1
let e_held1_vdd = -1e15*vs*qvdd3
let e_rise_vdd = -1e15*vs*qvdd2
let e_rise_in = 1e15*vs*qin2
let e_fall_vdd = -1e15*vs*qvdd4
let e_riseall_vdd = -1e15*vs*qvdd5
let e_riseall_in = 1e15*vs*(qin5_0+qin5_1+qin5_2+qin5_3)
let e_fallall_vdd = -1e15*vs*qvdd7
let e_toggle = (e_rise_vdd+e_rise_in+e_fall_vdd)/2
print e_held0_vdd e_held1_vdd e_rise_vdd e_rise_in e_fall_vdd
print e_riseall_vdd e_riseall_in e_fallall_vdd e_toggle

* LEAKAGE IN PA, ALL INPUTS AT THE IDLE LEVEL AND THEN A0 MOVED
op
let leak_idle = -1e12*i(vlk)
print leak_idle
alter vlka dc=$&vs
op
let leak_a0 = -1e12*i(vlk)
print leak_a0
.endc
.end

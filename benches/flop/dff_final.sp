* ulm_tspc_dff_x1 at 10 MHz
* Run by signoff sim signoff/ulm_design.toml dff_final --schematic, which supplies the models, corner, {vdd} and cells.
.param tedge=125p

* SUPPLIES AND CLOCK
VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 50n {tedge} {tedge} {50n-tedge} 100n)
VCLKL clkl 0 PULSE(0 {vdd} 50n {tedge} {tedge} {50n-tedge} 100n)

* DATA DRIVER
* D carries 2 fF of wire and changes 1 ns after a rising edge, as from a register.
VS s 0 PWL(0 {vdd} 251n {vdd} 251.02n 0 551n 0 551.02n {vdd} 651n {vdd} 651.02n 0 751n 0 751.02n {vdd} 851n {vdd} 851.02n 0 951n 0 951.02n {vdd})
XDRV s d vdd 0 ulm_inv_x1
VID d pd 0
CD d 0 2f

* CELL UNDER TEST
XDUT pd clk q vdut 0 ulm_tspc_dff_x1

* LOAD
* two P-block inputs and 2 fF of wire
XLOAD1 q vdd vdd vdd clkl z1 vdd 0 ulm_andp4_x1
XLOAD2 q vdd vdd vdd clkl z2 vdd 0 ulm_andp4_x1
CQ q 0 2f

* UNLOADED COPIES FOR LEAKAGE
* D held at 0 and at 1 from ideal sources, so no driver or load current reaches their supplies.
VLK0 vlk0 0 {vdd}
VLK1 vlk1 0 {vdd}
VLO lo 0 0
XLK0 lo clkl lkq0 vlk0 0 ulm_tspc_dff_x1
XLK1 vdd clkl lkq1 vlk1 0 ulm_tspc_dff_x1

.control
set num_threads=1
let vs = @vdd[dc]
let half = 0.5*vs
let low = 0.1*vs
let high = 0.9*vs
let tol = 0.1*vs
tran 10p 1100n 0 100p

* CLK TO Q
meas tran tp_rise trig v(clk) val=$&half td=340n rise=1 targ v(q) val=$&half td=340n rise=1
meas tran tp_fall trig v(clk) val=$&half td=640n rise=1 targ v(q) val=$&half td=640n fall=1
meas tran tr_q trig v(q) val=$&low td=340n rise=1 targ v(q) val=$&high td=340n rise=1
meas tran tf_q trig v(q) val=$&high td=640n fall=1 targ v(q) val=$&low td=640n fall=1

* CHARGE PER CYCLE
meas tran qvdd_held0 integ i(vdut) from=149n to=249n
meas tran qclk_held0 integ i(vclk) from=150n to=151n
meas tran qvdd_held1 integ i(vdut) from=449n to=549n
meas tran qclk_held1 integ i(vclk) from=450n to=451n
meas tran qvdd_toggle integ i(vdut) from=649n to=849n
meas tran qclk_toggle6 integ i(vclk) from=650n to=651n
meas tran qclk_toggle7 integ i(vclk) from=750n to=751n
meas tran qin_toggle integ i(vid) from=651n to=653n
let e_held0_vdd = -1e15*vs*qvdd_held0
let e_held0_clk = -1e15*vs*qclk_held0
let e_held1_vdd = -1e15*vs*qvdd_held1
let e_held1_clk = -1e15*vs*qclk_held1
let e_toggle_vdd = -0.5e15*vs*qvdd_toggle
let e_toggle_clk = -0.5e15*vs*(qclk_toggle6+qclk_toggle7)
let e_toggle_in = 0.5e15*vs*qin_toggle
let e_held0 = e_held0_vdd + e_held0_clk
let e_held1 = e_held1_vdd + e_held1_clk
let e_toggle = e_toggle_vdd + e_toggle_clk + e_toggle_in

* GLITCHES WITH Q HELD AT 0
meas tran q_glitch max v(q) from=149n to=249n
meas tran qb_dip min v(xdut.qb) from=149n to=249n

* CHECKS OF Q
let errors = 0
meas tran q0h find v(q) at=99.5n
let errors = errors + (abs(q0h - 0.0) gt tol)
meas tran q0l find v(q) at=149.5n
let errors = errors + (abs(q0l - 0.0) gt tol)
meas tran q1h find v(q) at=199.5n
let errors = errors + (abs(q1h - 0.0) gt tol)
meas tran q1l find v(q) at=249.5n
let errors = errors + (abs(q1l - 0.0) gt tol)
meas tran q2h find v(q) at=299.5n
let errors = errors + (abs(q2h - 0.0) gt tol)
meas tran q2l find v(q) at=349.5n
let errors = errors + (abs(q2l - 0.0) gt tol)
meas tran q3h find v(q) at=399.5n
let errors = errors + (abs(q3h - vs) gt tol)
meas tran q3l find v(q) at=449.5n
let errors = errors + (abs(q3l - vs) gt tol)
meas tran q4h find v(q) at=499.5n
let errors = errors + (abs(q4h - vs) gt tol)
meas tran q4l find v(q) at=549.5n
let errors = errors + (abs(q4l - vs) gt tol)
meas tran q5h find v(q) at=599.5n
let errors = errors + (abs(q5h - vs) gt tol)
meas tran q5l find v(q) at=649.5n
let errors = errors + (abs(q5l - vs) gt tol)
meas tran q6h find v(q) at=699.5n
let errors = errors + (abs(q6h - 0.0) gt tol)
meas tran q6l find v(q) at=749.5n
let errors = errors + (abs(q6l - 0.0) gt tol)
meas tran q7h find v(q) at=799.5n
let errors = errors + (abs(q7h - vs) gt tol)
meas tran q7l find v(q) at=849.5n
let errors = errors + (abs(q7l - vs) gt tol)
meas tran q8h find v(q) at=899.5n
let errors = errors + (abs(q8h - 0.0) gt tol)
meas tran q8l find v(q) at=949.5n
let errors = errors + (abs(q8l - 0.0) gt tol)
meas tran q9h find v(q) at=999.5n
let errors = errors + (abs(q9h - vs) gt tol)
meas tran q9l find v(q) at=1049.5n
let errors = errors + (abs(q9l - vs) gt tol)

* HELD NODES OVER 50 NS
* x1 floats low after D falls behind a captured 1, x2 floats low after D rises behind a captured 0.
meas tran x1_float_low_max max v(xdut.x1) from=552n to=600n
meas tran x2_float_high_min min v(xdut.x2) from=552n to=600n
meas tran x2_float_low_max max v(xdut.x2) from=652n to=700n
meas tran qb_held0_max max v(xdut.qb) from=401n to=450n
meas tran qb_held1_min min v(xdut.qb) from=201n to=250n

* LEAKAGE AT THE END OF HELD PHASES
meas tran i_d0_clk0 avg i(vlk0) from=140n to=150n
meas tran i_d0_clk1 avg i(vlk0) from=190n to=200n
meas tran i_d1_clk0 avg i(vlk1) from=140n to=150n
meas tran i_d1_clk1 avg i(vlk1) from=190n to=200n
let leak_pa = -1e12*(i_d0_clk0+i_d0_clk1+i_d1_clk0+i_d1_clk1)/4
print e_held0_vdd e_held0_clk e_held1_vdd e_held1_clk e_toggle_vdd e_toggle_clk e_toggle_in
print e_held0 e_held1 e_toggle leak_pa errors

* CLOCK EDGES OF 300 PS
alterparam tedge=300p
reset
tran 10p 1100n 0 100p

* CHECKS OF Q
let errors = 0
meas tran q0h find v(q) at=99.5n
let errors = errors + (abs(q0h - 0.0) gt tol)
meas tran q0l find v(q) at=149.5n
let errors = errors + (abs(q0l - 0.0) gt tol)
meas tran q1h find v(q) at=199.5n
let errors = errors + (abs(q1h - 0.0) gt tol)
meas tran q1l find v(q) at=249.5n
let errors = errors + (abs(q1l - 0.0) gt tol)
meas tran q2h find v(q) at=299.5n
let errors = errors + (abs(q2h - 0.0) gt tol)
meas tran q2l find v(q) at=349.5n
let errors = errors + (abs(q2l - 0.0) gt tol)
meas tran q3h find v(q) at=399.5n
let errors = errors + (abs(q3h - vs) gt tol)
meas tran q3l find v(q) at=449.5n
let errors = errors + (abs(q3l - vs) gt tol)
meas tran q4h find v(q) at=499.5n
let errors = errors + (abs(q4h - vs) gt tol)
meas tran q4l find v(q) at=549.5n
let errors = errors + (abs(q4l - vs) gt tol)
meas tran q5h find v(q) at=599.5n
let errors = errors + (abs(q5h - vs) gt tol)
meas tran q5l find v(q) at=649.5n
let errors = errors + (abs(q5l - vs) gt tol)
meas tran q6h find v(q) at=699.5n
let errors = errors + (abs(q6h - 0.0) gt tol)
meas tran q6l find v(q) at=749.5n
let errors = errors + (abs(q6l - 0.0) gt tol)
meas tran q7h find v(q) at=799.5n
let errors = errors + (abs(q7h - vs) gt tol)
meas tran q7l find v(q) at=849.5n
let errors = errors + (abs(q7l - vs) gt tol)
meas tran q8h find v(q) at=899.5n
let errors = errors + (abs(q8h - 0.0) gt tol)
meas tran q8l find v(q) at=949.5n
let errors = errors + (abs(q8l - 0.0) gt tol)
meas tran q9h find v(q) at=999.5n
let errors = errors + (abs(q9h - vs) gt tol)
meas tran q9l find v(q) at=1049.5n
let errors = errors + (abs(q9l - vs) gt tol)
meas tran q_glitch_300 max v(q) from=149n to=249n
meas tran qb_dip_300 min v(xdut.qb) from=149n to=249n
meas tran tp_rise_300 trig v(clk) val=$&half td=340n rise=1 targ v(q) val=$&half td=340n rise=1
meas tran tp_fall_300 trig v(clk) val=$&half td=640n rise=1 targ v(q) val=$&half td=640n fall=1
let errors_300 = errors
print errors_300
.endc
.end

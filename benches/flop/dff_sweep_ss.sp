* ulm_tspc_dff_x1 width sweep at 10 MHz, ss, 1.08 V, 125 C
.lib cornerMOSlv.lib mos_ss
.temp 125
.param tedge=125p
.param wmp0=0.30u wmp1=0.30u wmn0=0.30u wmp2=0.30u wmn1=0.30u wmn2=0.30u wmp3=0.30u wmn3=0.30u wmn4=0.30u wmp4=0.30u wmn5=0.30u

.subckt ulm_tspc_dff_x1 D CLK Q VDD VSS
XMP0 head D VDD VDD sg13_lv_pmos w={wmp0} l=0.13u
XMP1 x1 CLK head VDD sg13_lv_pmos w={wmp1} l=0.13u
XMN0 x1 D VSS VSS sg13_lv_nmos w={wmn0} l=0.13u
XMP2 x2 CLK VDD VDD sg13_lv_pmos w={wmp2} l=0.13u
XMN1 x2 x1 foot VSS sg13_lv_nmos w={wmn1} l=0.13u
XMN2 foot CLK VSS VSS sg13_lv_nmos w={wmn2} l=0.13u
XMP3 qb x2 VDD VDD sg13_lv_pmos w={wmp3} l=0.13u
XMN3 qb CLK mid VSS sg13_lv_nmos w={wmn3} l=0.13u
XMN4 mid x2 VSS VSS sg13_lv_nmos w={wmn4} l=0.13u
XMP4 Q qb VDD VDD sg13_lv_pmos w={wmp4} l=0.13u
XMN5 Q qb VSS VSS sg13_lv_nmos w={wmn5} l=0.13u
.ends

.subckt ulm_andp4_x1 A0 A1 A2 A3 CLK Y VDD VSS
XMP0 head CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP1 x A0 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMP2 x A1 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMP3 x A2 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMP4 x A3 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMN0 x CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN1 l x VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP5 mid x head VDD sg13_lv_pmos w=0.30u l=0.13u
XMP6 l CLK mid VDD sg13_lv_pmos w=0.30u l=0.13u
XMP7 lb l VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMN2 lb l VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP8 Y lb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN3 Y lb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends

.subckt ulm_inv_x1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ends

* SUPPLIES AND CLOCK
VDD vdd 0 1.08
VDUT vdut 0 1.08
VCLK clk 0 PULSE(0 1.08 50n {tedge} {tedge} {50n-tedge} 100n)
VCLKL clkl 0 PULSE(0 1.08 50n {tedge} {tedge} {50n-tedge} 100n)

* DATA DRIVER
* D carries 2 fF of wire and changes 1 ns after a rising edge, as from a register.
VS s 0 PWL(0 1.08 251n 1.08 251.02n 0 551n 0 551.02n 1.08 651n 1.08 651.02n 0 751n 0 751.02n 1.08 851n 1.08 851.02n 0 951n 0 951.02n 1.08)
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

.control
set num_threads=1

* ONE WIDTH AT A TIME
* The first variant repeats a chosen width, so it is the chosen cell.
foreach variant wmp0=0.30u wmp0=0.42u wmp0=0.60u wmp1=0.42u wmp1=0.60u wmp1=0.84u wmn0=0.42u wmn0=0.60u wmp2=0.42u wmp2=0.60u wmp2=0.84u wmn1=0.42u wmn1=0.60u wmn2=0.42u wmn2=0.60u wmn2=0.84u wmp3=0.42u wmp3=0.60u wmn3=0.42u wmn3=0.60u wmn3=0.84u wmn4=0.42u wmn4=0.60u wmp4=0.42u wmp4=0.60u wmn5=0.42u wmn5=0.60u
alterparam wmp0=0.30u
alterparam wmp1=0.30u
alterparam wmn0=0.30u
alterparam wmp2=0.30u
alterparam wmn1=0.30u
alterparam wmn2=0.30u
alterparam wmp3=0.30u
alterparam wmn3=0.30u
alterparam wmn4=0.30u
alterparam wmp4=0.30u
alterparam wmn5=0.30u
alterparam $variant
alterparam tedge=125p
reset
tran 10p 1100n 0 100p

* CLK TO Q
meas tran tp_rise trig v(clk) val=0.54 td=340n rise=1 targ v(q) val=0.54 td=340n rise=1
meas tran tp_fall trig v(clk) val=0.54 td=640n rise=1 targ v(q) val=0.54 td=640n fall=1
meas tran tr_q trig v(q) val=0.108 td=340n rise=1 targ v(q) val=0.972 td=340n rise=1
meas tran tf_q trig v(q) val=0.972 td=640n fall=1 targ v(q) val=0.108 td=640n fall=1

* CHARGE PER CYCLE
meas tran qvdd_held0 integ i(vdut) from=149n to=249n
meas tran qclk_held0 integ i(vclk) from=150n to=151n
meas tran qvdd_held1 integ i(vdut) from=449n to=549n
meas tran qclk_held1 integ i(vclk) from=450n to=451n
meas tran qvdd_toggle integ i(vdut) from=649n to=849n
meas tran qclk_toggle6 integ i(vclk) from=650n to=651n
meas tran qclk_toggle7 integ i(vclk) from=750n to=751n
meas tran qin_toggle integ i(vid) from=651n to=653n
let e_held0_vdd = -1e15*1.08*qvdd_held0
let e_held0_clk = -1e15*1.08*qclk_held0
let e_held1_vdd = -1e15*1.08*qvdd_held1
let e_held1_clk = -1e15*1.08*qclk_held1
let e_toggle_vdd = -0.5e15*1.08*qvdd_toggle
let e_toggle_clk = -0.5e15*1.08*(qclk_toggle6+qclk_toggle7)
let e_toggle_in = 0.5e15*1.08*qin_toggle
let e_held0 = e_held0_vdd + e_held0_clk
let e_held1 = e_held1_vdd + e_held1_clk
let e_toggle = e_toggle_vdd + e_toggle_clk + e_toggle_in

* GLITCHES WITH Q HELD AT 0
meas tran q_glitch max v(q) from=149n to=249n
meas tran qb_dip min v(xdut.qb) from=149n to=249n

* CHECKS OF Q
let errors = 0
meas tran q0h find v(q) at=99.5n
let errors = errors + (abs(q0h - 0.0) gt 0.108)
meas tran q0l find v(q) at=149.5n
let errors = errors + (abs(q0l - 0.0) gt 0.108)
meas tran q1h find v(q) at=199.5n
let errors = errors + (abs(q1h - 0.0) gt 0.108)
meas tran q1l find v(q) at=249.5n
let errors = errors + (abs(q1l - 0.0) gt 0.108)
meas tran q2h find v(q) at=299.5n
let errors = errors + (abs(q2h - 0.0) gt 0.108)
meas tran q2l find v(q) at=349.5n
let errors = errors + (abs(q2l - 0.0) gt 0.108)
meas tran q3h find v(q) at=399.5n
let errors = errors + (abs(q3h - 1.08) gt 0.108)
meas tran q3l find v(q) at=449.5n
let errors = errors + (abs(q3l - 1.08) gt 0.108)
meas tran q4h find v(q) at=499.5n
let errors = errors + (abs(q4h - 1.08) gt 0.108)
meas tran q4l find v(q) at=549.5n
let errors = errors + (abs(q4l - 1.08) gt 0.108)
meas tran q5h find v(q) at=599.5n
let errors = errors + (abs(q5h - 1.08) gt 0.108)
meas tran q5l find v(q) at=649.5n
let errors = errors + (abs(q5l - 1.08) gt 0.108)
meas tran q6h find v(q) at=699.5n
let errors = errors + (abs(q6h - 0.0) gt 0.108)
meas tran q6l find v(q) at=749.5n
let errors = errors + (abs(q6l - 0.0) gt 0.108)
meas tran q7h find v(q) at=799.5n
let errors = errors + (abs(q7h - 1.08) gt 0.108)
meas tran q7l find v(q) at=849.5n
let errors = errors + (abs(q7l - 1.08) gt 0.108)
meas tran q8h find v(q) at=899.5n
let errors = errors + (abs(q8h - 0.0) gt 0.108)
meas tran q8l find v(q) at=949.5n
let errors = errors + (abs(q8l - 0.0) gt 0.108)
meas tran q9h find v(q) at=999.5n
let errors = errors + (abs(q9h - 1.08) gt 0.108)
meas tran q9l find v(q) at=1049.5n
let errors = errors + (abs(q9l - 1.08) gt 0.108)
echo variant $variant
print e_held0 e_held1 e_toggle tp_rise tp_fall q_glitch qb_dip errors

* CLOCK EDGES OF 300 PS
alterparam tedge=300p
reset
tran 10p 1100n 0 100p

* CHECKS OF Q
let errors = 0
meas tran q0h find v(q) at=99.5n
let errors = errors + (abs(q0h - 0.0) gt 0.108)
meas tran q0l find v(q) at=149.5n
let errors = errors + (abs(q0l - 0.0) gt 0.108)
meas tran q1h find v(q) at=199.5n
let errors = errors + (abs(q1h - 0.0) gt 0.108)
meas tran q1l find v(q) at=249.5n
let errors = errors + (abs(q1l - 0.0) gt 0.108)
meas tran q2h find v(q) at=299.5n
let errors = errors + (abs(q2h - 0.0) gt 0.108)
meas tran q2l find v(q) at=349.5n
let errors = errors + (abs(q2l - 0.0) gt 0.108)
meas tran q3h find v(q) at=399.5n
let errors = errors + (abs(q3h - 1.08) gt 0.108)
meas tran q3l find v(q) at=449.5n
let errors = errors + (abs(q3l - 1.08) gt 0.108)
meas tran q4h find v(q) at=499.5n
let errors = errors + (abs(q4h - 1.08) gt 0.108)
meas tran q4l find v(q) at=549.5n
let errors = errors + (abs(q4l - 1.08) gt 0.108)
meas tran q5h find v(q) at=599.5n
let errors = errors + (abs(q5h - 1.08) gt 0.108)
meas tran q5l find v(q) at=649.5n
let errors = errors + (abs(q5l - 1.08) gt 0.108)
meas tran q6h find v(q) at=699.5n
let errors = errors + (abs(q6h - 0.0) gt 0.108)
meas tran q6l find v(q) at=749.5n
let errors = errors + (abs(q6l - 0.0) gt 0.108)
meas tran q7h find v(q) at=799.5n
let errors = errors + (abs(q7h - 1.08) gt 0.108)
meas tran q7l find v(q) at=849.5n
let errors = errors + (abs(q7l - 1.08) gt 0.108)
meas tran q8h find v(q) at=899.5n
let errors = errors + (abs(q8h - 0.0) gt 0.108)
meas tran q8l find v(q) at=949.5n
let errors = errors + (abs(q8l - 0.0) gt 0.108)
meas tran q9h find v(q) at=999.5n
let errors = errors + (abs(q9h - 1.08) gt 0.108)
meas tran q9l find v(q) at=1049.5n
let errors = errors + (abs(q9l - 1.08) gt 0.108)
meas tran q_glitch_300 max v(q) from=149n to=249n
let errors_300 = errors
print q_glitch_300 errors_300
end
.endc
.end

* ulm_tspc_dff_x1 width sweep at 10 MHz
* Run by signoff sim signoff/ulm_design.toml dff_sweep --schematic, which supplies the models,
* corner, {vdd} and the library cells. dff_widths is ulm_tspc_dff_x1 with its widths as parameters.
.param tedge=125p
.param wmp0=0.30u wmp1=0.30u wmn0=0.30u wmp2=0.30u wmn1=0.30u wmn2=0.30u wmp3=0.30u wmn3=0.30u wmn4=0.30u wmp4=0.30u wmn5=0.30u

.subckt dff_widths D CLK Q VDD VSS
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
XDUT pd clk q vdut 0 dff_widths

* LOAD
* two P-block inputs and 2 fF of wire
XLOAD1 q vdd vdd vdd clkl z1 vdd 0 ulm_andp4_x1
XLOAD2 q vdd vdd vdd clkl z2 vdd 0 ulm_andp4_x1
CQ q 0 2f

.control
set num_threads=1
let vs = @vdd[dc]
let half = 0.5*vs
let low = 0.1*vs
let high = 0.9*vs
let tol = 0.1*vs

* ONE WIDTH AT A TIME
* Each device takes the widths from its first to its last entry (in 10 nm) of 30, 42, 60
* and 84, all others staying at 0.30 um. The first variant, mp0_30, is the chosen cell.
* Every figure printed for a variant carries its name, DEVICE_WIDTH, as a suffix.
let first_mp0 = 30
let last_mp0 = 60
let first_mp1 = 42
let last_mp1 = 84
let first_mn0 = 42
let last_mn0 = 60
let first_mp2 = 42
let last_mp2 = 84
let first_mn1 = 42
let last_mn1 = 60
let first_mn2 = 42
let last_mn2 = 84
let first_mp3 = 42
let last_mp3 = 60
let first_mn3 = 42
let last_mn3 = 84
let first_mn4 = 42
let last_mn4 = 60
let first_mp4 = 42
let last_mp4 = 60
let first_mn5 = 42
let last_mn5 = 60
foreach dev mp0 mp1 mn0 mp2 mn1 mn2 mp3 mn3 mn4 mp4 mn5
  foreach w 30 42 60 84
    let first = first_{$dev}
    let last = last_{$dev}
    if ($w ge first) and ($w le last)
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
      alterparam w{$dev}=0.{$w}u
      alterparam tedge=125p
      reset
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
      let e_held0_{$dev}_{$w} = e_held0
      let e_held1_{$dev}_{$w} = e_held1
      let e_toggle_{$dev}_{$w} = e_toggle
      let tp_rise_{$dev}_{$w} = tp_rise
      let tp_fall_{$dev}_{$w} = tp_fall
      let q_glitch_{$dev}_{$w} = q_glitch
      let qb_dip_{$dev}_{$w} = qb_dip
      let errors_{$dev}_{$w} = errors
      print e_held0_{$dev}_{$w} e_held1_{$dev}_{$w} e_toggle_{$dev}_{$w} tp_rise_{$dev}_{$w} tp_fall_{$dev}_{$w} q_glitch_{$dev}_{$w} qb_dip_{$dev}_{$w} errors_{$dev}_{$w}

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
      let q_glitch_300_{$dev}_{$w} = q_glitch_300
      let errors_300_{$dev}_{$w} = errors
      print q_glitch_300_{$dev}_{$w} errors_300_{$dev}_{$w}
    end
  end
end
.endc
.end

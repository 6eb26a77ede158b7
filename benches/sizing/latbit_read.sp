* ulm_latbit_x1 read on one column of the 8x8 array at 10 MHz
* Run by signoff sim signoff/ulm_design.toml latbit_read --schematic, which supplies the models, corner, {vdd} and cells.
.param tq=5n
.param cm2=0.169121f rm2=2.53519 lrow=5.04 creg=1.0f

* SUPPLIES AND CLOCK
VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 50n 125p 125p 49.875n 100n)

* COLUMN WIRE
* Metal2, one segment of 5.04 um per row, with the capture register at the row 0 end.
* Capacitance and resistance per um are the kit's fitted Metal2 values.
R1 rbl0 rbl1 {lrow*rm2}
R2 rbl1 rbl2 {lrow*rm2}
R3 rbl2 rbl3 {lrow*rm2}
R4 rbl3 rbl4 {lrow*rm2}
R5 rbl4 rbl5 {lrow*rm2}
R6 rbl5 rbl6 {lrow*rm2}
R7 rbl6 rbl7 {lrow*rm2}
C0 rbl0 0 {lrow*cm2}
C1 rbl1 0 {lrow*cm2}
C2 rbl2 0 {lrow*cm2}
C3 rbl3 0 {lrow*cm2}
C4 rbl4 0 {lrow*cm2}
C5 rbl5 0 {lrow*cm2}
C6 rbl6 0 {lrow*cm2}
C7 rbl7 0 {lrow*cm2}

* CAPTURE REGISTER
XCAP rbl0 clk capq vdd 0 ulm_tspc_dff_x1
CQ capq 0 2f
* Layout share of its D pin, the Liberty pin capacitance (1.94 fF at tt, 1.90 fF at ss) less the schematic's 0.91 fF.
CREG rbl0 0 {creg}

* WRITE DRIVER
* D is the column write line, with the D pins of all eight rows and the column wire.
VSD sd 0 PWL(0 {vdd} 20n {vdd} 20.02n 0 261n 0 261.02n {vdd} 561n {vdd} 561.02n 0)
XWD sd d vdd 0 ulm_inv_x1
CD d 0 {8*lrow*cm2}
VID d pd 0

* CELL UNDER TEST, ROW 7, FAR END
* WE and RE come from ulm_inv_x1 drivers, each loaded with three more bits of the word and 2 fF.
VSWE swe 0 PWL(0 {vdd} 25n {vdd} 25.02n 0 30n 0 30.02n {vdd} 251n {vdd} 251.02n 0 281n 0 281.02n {vdd} 551n {vdd} 551.02n 0 581n 0 581.02n {vdd})
XWE swe we vdd 0 ulm_inv_x1
VIWE we pwe 0
XWEL1 lo we lo wl1 vdd 0 ulm_latbit_x1
XWEL2 lo we lo wl2 vdd 0 ulm_latbit_x1
XWEL3 lo we lo wl3 vdd 0 ulm_latbit_x1
CWE we 0 2f
VSRE sre 0 PWL(0 {vdd} 51n {vdd} 51.02n 0 351n 0 351.02n {vdd} 451n {vdd} 451.02n 0)
XRE sre re vdd 0 ulm_inv_x1
VIRE re pre 0
XREL1 lo lo re rl1 vdd 0 ulm_latbit_x1
XREL2 lo lo re rl2 vdd 0 ulm_latbit_x1
XREL3 lo lo re rl3 vdd 0 ulm_latbit_x1
CRE re 0 2f
XDUT pd pwe pre rbl7 vdut 0 ulm_latbit_x1

* NEIGHBOUR, ROW 0
* The bit of the word read before and after, holding the other value.
VNWE nwe 0 PWL(0 0 5n 0 5.02n {vdd} 10n {vdd} 10.02n 0 155n 0 155.02n {vdd} 160n {vdd} 160.02n 0)
VSNRE snre 0 PWL(0 0 51n 0 51.02n {vdd} 351n {vdd} 351.02n 0 451n 0 451.02n {vdd})
XNRE snre nre vdd 0 ulm_inv_x1
XNREL1 lo lo nre nl1 vdd 0 ulm_latbit_x1
XNREL2 lo lo nre nl2 vdd 0 ulm_latbit_x1
XNREL3 lo lo nre nl3 vdd 0 ulm_latbit_x1
CNRE nre 0 2f
XN0 d nwe nre rbl0 vdd 0 ulm_latbit_x1

* QUIET ROWS 1 TO 6
* Written once at tq, while D is 0 (tq = 5 ns) or 1 (tq = 25 ns), with RE = 0 throughout.
VLO lo 0 0
VQWE qwe 0 PULSE(0 {vdd} {tq} 20p 20p 5n 1)
XQ1 d qwe lo rbl1 vdd 0 ulm_latbit_x1
XQ2 d qwe lo rbl2 vdd 0 ulm_latbit_x1
XQ3 d qwe lo rbl3 vdd 0 ulm_latbit_x1
XQ4 d qwe lo rbl4 vdd 0 ulm_latbit_x1
XQ5 d qwe lo rbl5 vdd 0 ulm_latbit_x1
XQ6 d qwe lo rbl6 vdd 0 ulm_latbit_x1

* RBL LOAD BY PARTS
* One bit holding 0 and one holding 1 with RE = 0, a capture register and the column wire,
* each swung by ideal 1 ns ramps, first while CLK = 1 and then while CLK = 0.
VOWE0 owe0 0 PWL(0 0 5n 0 5.02n {vdd} 10n {vdd} 10.02n 0)
VOWE1 owe1 0 PWL(0 0 25n 0 25.02n {vdd} 30n {vdd} 30.02n 0)
XOFF0 d owe0 lo poff0 vdd 0 ulm_latbit_x1
XOFF1 d owe1 lo poff1 vdd 0 ulm_latbit_x1
VOFF0 poff0 0 PWL(0 0 655n 0 656n {vdd} 675n {vdd} 676n 0 705n 0 706n {vdd} 725n {vdd} 726n 0)
VOFF1 poff1 0 PWL(0 0 655n 0 656n {vdd} 675n {vdd} 676n 0 705n 0 706n {vdd} 725n {vdd} 726n 0)
VCDF cdf 0 PWL(0 0 655n 0 656n {vdd} 675n {vdd} 676n 0 705n 0 706n {vdd} 725n {vdd} 726n 0)
XCDF cdf clk cdq vdd 0 ulm_tspc_dff_x1
VCWI cwi 0 PWL(0 0 655n 0 656n {vdd} 675n {vdd} 676n 0 705n 0 706n {vdd} 725n {vdd} 726n 0)
CCWI cwi 0 {8*lrow*cm2}

.control
set num_threads=1
let vs = @vdd[dc]
let half = 0.5*vs
let low = 0.1*vs
let high = 0.9*vs
let lo20 = 0.2*vs
let hi80 = 0.8*vs
let tol = 0.1*vs

foreach held 0 1
  if $held eq 1
    alterparam tq=25n
  else
    alterparam tq=5n
  end
  reset
  tran 10p 760n 0 20p

  * RE TO RBL, RBL RISING AND FALLING
  meas tran tp_re_rise trig v(re) val=$&half td=50n rise=1 targ v(rbl0) val=$&half td=50n rise=1
  meas tran ts_re_rise trig v(re) val=$&half td=50n rise=1 targ v(rbl0) val=$&high td=50n rise=1
  meas tran tr_re trig v(rbl0) val=$&lo20 td=50n rise=1 targ v(rbl0) val=$&hi80 td=50n rise=1
  meas tran tr90_re trig v(rbl0) val=$&low td=50n rise=1 targ v(rbl0) val=$&high td=50n rise=1
  meas tran tp_re_fall trig v(re) val=$&half td=450n rise=1 targ v(rbl0) val=$&half td=450n fall=1
  meas tran ts_re_fall trig v(re) val=$&half td=450n rise=1 targ v(rbl0) val=$&low td=450n fall=1
  meas tran tf_re trig v(rbl0) val=$&hi80 td=450n fall=1 targ v(rbl0) val=$&lo20 td=450n fall=1
  meas tran tf90_re trig v(rbl0) val=$&high td=450n fall=1 targ v(rbl0) val=$&low td=450n fall=1

  * D TO RBL THROUGH THE OPEN LATCH
  meas tran tp_d_fall trig v(pd) val=$&half td=260n fall=1 targ v(rbl0) val=$&half td=260n fall=1
  meas tran tf_d trig v(rbl0) val=$&hi80 td=260n fall=1 targ v(rbl0) val=$&lo20 td=260n fall=1
  meas tran tp_d_rise trig v(pd) val=$&half td=560n rise=1 targ v(rbl0) val=$&half td=560n rise=1
  meas tran tr_d trig v(rbl0) val=$&lo20 td=560n rise=1 targ v(rbl0) val=$&hi80 td=560n rise=1

  * EDGES AT THE PINS
  meas tran tr_pin_re trig v(re) val=$&lo20 td=50n rise=1 targ v(re) val=$&hi80 td=50n rise=1
  meas tran tr_pin_d trig v(pd) val=$&lo20 td=560n rise=1 targ v(pd) val=$&hi80 td=560n rise=1
  meas tran tf_pin_d trig v(pd) val=$&hi80 td=260n fall=1 targ v(pd) val=$&lo20 td=260n fall=1

  * CAPTURED WORDS
  let errors = 0
  meas tran cq0 find v(capq) at=149.5n
  let errors = errors + (abs(cq0 - 0) gt tol)
  meas tran cq1 find v(capq) at=249.5n
  let errors = errors + (abs(cq1 - vs) gt tol)
  meas tran cq2 find v(capq) at=349.5n
  let errors = errors + (abs(cq2 - vs) gt tol)
  meas tran cq3 find v(capq) at=449.5n
  let errors = errors + (abs(cq3 - 0) gt tol)
  meas tran cq4 find v(capq) at=549.5n
  let errors = errors + (abs(cq4 - vs) gt tol)
  meas tran cq5 find v(capq) at=649.5n
  let errors = errors + (abs(cq5 - 0) gt tol)
  meas tran cq6 find v(capq) at=749.5n
  let errors = errors + (abs(cq6 - vs) gt tol)

  * RBL LOAD
  meas tran q_off0_rise integ i(voff0) from=654.9n to=665n
  meas tran q_off0_fall integ i(voff0) from=674.9n to=685n
  meas tran q_off1_rise integ i(voff1) from=654.9n to=665n
  meas tran q_off1_fall integ i(voff1) from=674.9n to=685n
  meas tran q_dff_rise integ i(vcdf) from=654.9n to=665n
  meas tran q_dff_fall integ i(vcdf) from=674.9n to=685n
  meas tran q_wire_rise integ i(vcwi) from=654.9n to=665n
  meas tran q_dffl_rise integ i(vcdf) from=704.9n to=715n
  meas tran q_dffl_fall integ i(vcdf) from=724.9n to=735n
  let c_off0 = 0.5e15*(q_off0_fall-q_off0_rise)/vs
  let c_off1 = 0.5e15*(q_off1_fall-q_off1_rise)/vs
  let c_dff = 0.5e15*(q_dff_fall-q_dff_rise)/vs
  let c_dff_clk0 = 0.5e15*(q_dffl_fall-q_dffl_rise)/vs
  let c_wire = -1e15*q_wire_rise/vs

  echo tp_re_rise_q$held = $&tp_re_rise
  echo ts_re_rise_q$held = $&ts_re_rise
  echo tr_re_q$held = $&tr_re
  echo tr90_re_q$held = $&tr90_re
  echo tp_re_fall_q$held = $&tp_re_fall
  echo ts_re_fall_q$held = $&ts_re_fall
  echo tf_re_q$held = $&tf_re
  echo tf90_re_q$held = $&tf90_re
  echo tp_d_fall_q$held = $&tp_d_fall
  echo tf_d_q$held = $&tf_d
  echo tp_d_rise_q$held = $&tp_d_rise
  echo tr_d_q$held = $&tr_d
  echo tr_pin_re_q$held = $&tr_pin_re
  echo tr_pin_d_q$held = $&tr_pin_d
  echo tf_pin_d_q$held = $&tf_pin_d
  echo errors_q$held = $&errors
  echo c_off0_q$held = $&c_off0
  echo c_off1_q$held = $&c_off1
  echo c_dff_q$held = $&c_dff
  echo c_dff_clk0_q$held = $&c_dff_clk0
  echo c_wire_q$held = $&c_wire
end
.endc
.end

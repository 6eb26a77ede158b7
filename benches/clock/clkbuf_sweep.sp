* ulm_clkbuf_x8 sizing sweep on the f10 clock net, schematic buffer and extracted loads
* Run by signoff sim signoff/ulm_design.toml clkbuf_sweep (no --schematic), which supplies the
* models, corner, {vdd} and the loads extracted from the CP-SAT layouts.
.param wn1=0.75 wp1=1.35 wn2=3.0 wp2=6.0

.subckt buffer A X VDD VSS
XMN0 n1 A VSS VSS sg13_lv_nmos w={wn1*1u} l=0.13u
XMP0 n1 A VDD VDD sg13_lv_pmos w={wp1*1u} l=0.13u
XMN1 X n1 VSS VSS sg13_lv_nmos w={wn2*1u} l=0.13u
XMP1 X n1 VDD VDD sg13_lv_pmos w={wp2*1u} l=0.13u
.ends

Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vin a 0 PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)
xbuf a x vbuf 0 buffer

* BRANCH 0
R01 x w01 62.15
R02 w01 w02 62.15
R03 w02 w03 62.15
C01 w01 0 3.62f
C02 w02 0 3.62f
C03 w03 0 1.81f
xf1 0 w01 q1 vdd 0 ulm_tspc_dff_x1
xf2 0 w01 q2 vdd 0 ulm_tspc_dff_x1
xf3 0 w02 q3 vdd 0 ulm_tspc_dff_x1
xf4 0 w02 q4 vdd 0 ulm_tspc_dff_x1
xf5 0 w03 q5 vdd 0 ulm_tspc_dff_x1
xf6 0 w03 q6 vdd 0 ulm_tspc_dff_x1

* BRANCH 1
R11 x w11 62.15
R12 w11 w12 62.15
R13 w12 w13 62.15
C11 w11 0 3.62f
C12 w12 0 3.62f
C13 w13 0 1.81f
xf7 0 w11 q7 vdd 0 ulm_tspc_dff_x1
xf8 0 w11 q8 vdd 0 ulm_tspc_dff_x1
xf9 0 w12 q9 vdd 0 ulm_tspc_dff_x1
xf10 0 w12 q10 vdd 0 ulm_tspc_dff_x1
xf11 0 w13 q11 vdd 0 ulm_tspc_dff_x1
xp1 vdd vdd vdd vdd w13 y1 vdd 0 ulm_andp4_x1

* BRANCH 2
R21 x w21 62.15
R22 w21 w22 62.15
R23 w22 w23 62.15
C21 w21 0 3.62f
C22 w22 0 3.62f
C23 w23 0 1.81f
xp2 vdd vdd vdd vdd w21 y2 vdd 0 ulm_andp4_x1
xp3 vdd vdd vdd vdd w21 y3 vdd 0 ulm_andp4_x1
xp4 vdd vdd vdd vdd w22 y4 vdd 0 ulm_andp4_x1
xp5 vdd vdd vdd vdd w22 y5 vdd 0 ulm_andp4_x1
xp6 vdd vdd vdd vdd w23 y6 vdd 0 ulm_andp4_x1
xp7 vdd vdd vdd vdd w23 y7 vdd 0 ulm_andp4_x1

* BRANCH 3
R31 x w31 62.15
R32 w31 w32 62.15
R33 w32 w33 62.15
C31 w31 0 3.62f
C32 w32 0 3.62f
C33 w33 0 1.81f
Cx x 0 7.24f
xp8 vdd vdd vdd vdd w31 y8 vdd 0 ulm_andp4_x1
xp9 vdd vdd vdd vdd w31 y9 vdd 0 ulm_andp4_x1
xp10 vdd vdd vdd vdd w32 y10 vdd 0 ulm_andp4_x1
xp11 vdd vdd vdd vdd w32 y11 vdd 0 ulm_andp4_x1
xn1 vdd 0 0 0 0 0 0 0 w33 y12 vdd 0 ulm_orp8_x1
xn2 vdd 0 0 0 0 0 0 0 w33 y13 vdd 0 ulm_orp8_x1

.control
set num_threads=1
let vs = @vdd[dc]
let low = 0.2*vs
let high = 0.8*vs
let half = 0.5*vs

* SIZES
* Second-stage NMOS 2.4, 3.0 and 3.6 um, PMOS 1.6 or 2.0 times that, and a first
* stage of a quarter of the NMOS with a PMOS 1.4 or 1.8 times its NMOS. Every figure
* of size k in this order carries the suffix _sk, its widths (um) included.
compose second_n values 2.4 2.4 2.4 2.4 3.0 3.0 3.0 3.0 3.6 3.6 3.6 3.6
compose second_ratio values 1.6 1.6 2.0 2.0 1.6 1.6 2.0 2.0 1.6 1.6 2.0 2.0
compose first_ratio values 1.4 1.8 1.4 1.8 1.4 1.8 1.4 1.8 1.4 1.8 1.4 1.8
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let size_n2 = second_n[$k]
  let size_p2 = second_n[$k]*second_ratio[$k]
  let size_n1 = second_n[$k]/4
  let size_p1 = second_n[$k]/4*first_ratio[$k]
  alterparam wn2=$&size_n2
  alterparam wp2=$&size_p2
  alterparam wn1=$&size_n1
  alterparam wp1=$&size_p1
  reset
  tran 5p 9n
  meas tran dr_s{$k} trig v(a) val=$&half rise=2 targ v(w33) val=$&half rise=2
  meas tran df_s{$k} trig v(a) val=$&half fall=2 targ v(w33) val=$&half fall=2
  meas tran tr_s{$k} trig v(w33) val=$&low rise=2 targ v(w33) val=$&high rise=2
  meas tran tf_s{$k} trig v(w33) val=$&high fall=2 targ v(w33) val=$&low fall=2
  meas tran charge_s{$k} integ i(vbuf) from=4.5n to=8.5n
  let energy_s{$k} = -charge_s{$k}*vs
  let size_n1_s{$k} = size_n1
  let size_p1_s{$k} = size_p1
  let size_n2_s{$k} = size_n2
  let size_p2_s{$k} = size_p2
  print size_n1_s{$k} size_p1_s{$k} size_n2_s{$k} size_p2_s{$k} energy_s{$k}
end
.endc
.end

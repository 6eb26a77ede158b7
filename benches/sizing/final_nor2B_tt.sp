* FO4 sizing bench, cell=nor2 corner=tt wn=0.3 pin=B
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2 wn=0.3 wp=0.88 cw=2f
.temp 25
.subckt cell Y A B VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1
XMNB Y B VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1
XMPA mid A VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1
XMPB Y B mid VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1
.ends
VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VIN in 0 PULSE(0 {vdd} 0.2n 20p 20p 1.48n 3n)
* shaping stage, FO4 + wire
XS n1 0 in vdd 0 cell
XD1 d1 0 n1 vdd 0 cell
XD2 d2 0 n1 vdd 0 cell
XD3 d3 0 n1 vdd 0 cell
C1 n1 0 {cw}
* driver stage, drives the cell under test + 3 copies + wire
XDRV a 0 n1 vdd 0 cell
XE1 e1 0 a vdd 0 cell
XE2 e2 0 a vdd 0 cell
XE3 e3 0 a vdd 0 cell
C2 a 0 {cw}
* cell under test on its own supply, load = 4 copies + wire
XDUT y 0 a vdut 0 cell
XL1 l1 0 y vdd 0 cell
XL2 l2 0 y vdd 0 cell
XL3 l3 0 y vdd 0 cell
XL4 l4 0 y vdd 0 cell
C3 y 0 {cw}
.control
set num_threads=1
set wr_singlescale
foreach w 0.88
  alterparam wp=$w
  reset
  tran 1p 3.4n
  meas tran tphl trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
  meas tran tplh trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
  meas tran trin trig v(a) val=0.12 rise=1 targ v(a) val=1.08 rise=1
  meas tran tfin trig v(a) val=1.08 fall=1 targ v(a) val=0.12 fall=1
  meas tran trout trig v(y) val=0.12 rise=1 targ v(y) val=1.08 rise=1
  meas tran tfout trig v(y) val=1.08 fall=1 targ v(y) val=0.12 fall=1
  meas tran q integ i(vdut) from=0.1n to=3.1n
  meas tran ilo avg i(vdut) from=1.2n to=1.6n
  meas tran ihi avg i(vdut) from=2.7n to=3.1n
  echo nor2 tt B 0.3 $w $&tphl $&tplh $&trin $&tfin $&trout $&tfout $&q $&ilo $&ihi
end
.endc
.end

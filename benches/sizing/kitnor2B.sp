* FO4 bench of sg13g2_nor2_1, the kit cell beside ulm_nor2_x1, input B
* Run by signoff sim signoff/ulm_design.toml kitnor2B --schematic, which supplies the
* models, corner, {vdd} and the kit cell.
.param cw=2f
.subckt cell Y A B VDD VSS
X0 Y A B VDD VSS sg13g2_nor2_1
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
let vs = @vdd[dc]
let half = 0.5*vs
let low = 0.1*vs
let high = 0.9*vs
tran 1p 3.4n
meas tran tphl trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran tplh trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran trin trig v(a) val=$&low rise=1 targ v(a) val=$&high rise=1
meas tran tfin trig v(a) val=$&high fall=1 targ v(a) val=$&low fall=1
meas tran trout trig v(y) val=$&low rise=1 targ v(y) val=$&high rise=1
meas tran tfout trig v(y) val=$&high fall=1 targ v(y) val=$&low fall=1
meas tran q integ i(vdut) from=0.1n to=3.1n
meas tran ilo avg i(vdut) from=1.2n to=1.6n
meas tran ihi avg i(vdut) from=2.7n to=3.1n
.endc
.end

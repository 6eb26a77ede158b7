* FO4 bench of ulm_nor2_x1, input B
* Run by signoff sim signoff/ulm_design.toml final_nor2B --schematic, which supplies the models, corner, {vdd} and cells.
.param cw=2f
VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VIN in 0 PULSE(0 {vdd} 0.2n 20p 20p 1.48n 3n)
* shaping stage, FO4 + wire
XS 0 in n1 vdd 0 ulm_nor2_x1
XD1 0 n1 d1 vdd 0 ulm_nor2_x1
XD2 0 n1 d2 vdd 0 ulm_nor2_x1
XD3 0 n1 d3 vdd 0 ulm_nor2_x1
C1 n1 0 {cw}
* driver stage, drives the cell under test + 3 copies + wire
XDRV 0 n1 a vdd 0 ulm_nor2_x1
XE1 0 a e1 vdd 0 ulm_nor2_x1
XE2 0 a e2 vdd 0 ulm_nor2_x1
XE3 0 a e3 vdd 0 ulm_nor2_x1
C2 a 0 {cw}
* cell under test on its own supply, load = 4 copies + wire
XDUT 0 a y vdut 0 ulm_nor2_x1
XL1 0 y l1 vdd 0 ulm_nor2_x1
XL2 0 y l2 vdd 0 ulm_nor2_x1
XL3 0 y l3 vdd 0 ulm_nor2_x1
XL4 0 y l4 vdd 0 ulm_nor2_x1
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

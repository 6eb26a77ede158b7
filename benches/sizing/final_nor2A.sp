* FO4 bench of ulm_nor2_x1, input A
* Run by signoff sim signoff/ulm_design.toml final_nor2A --schematic, which supplies the models, corner, {vdd} and cells.
.param cw=2f
VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VIN in 0 PULSE(0 {vdd} 0.2n 20p 20p 1.48n 3n)
* shaping stage, FO4 + wire
XS in 0 n1 vdd 0 ulm_nor2_x1
XD1 n1 0 d1 vdd 0 ulm_nor2_x1
XD2 n1 0 d2 vdd 0 ulm_nor2_x1
XD3 n1 0 d3 vdd 0 ulm_nor2_x1
C1 n1 0 {cw}
* driver stage, drives the cell under test + 3 copies + wire
XDRV n1 0 a vdd 0 ulm_nor2_x1
XE1 a 0 e1 vdd 0 ulm_nor2_x1
XE2 a 0 e2 vdd 0 ulm_nor2_x1
XE3 a 0 e3 vdd 0 ulm_nor2_x1
C2 a 0 {cw}
* cell under test on its own supply, load = 4 copies + wire
XDUT a 0 y vdut 0 ulm_nor2_x1
XL1 y 0 l1 vdd 0 ulm_nor2_x1
XL2 y 0 l2 vdd 0 ulm_nor2_x1
XL3 y 0 l3 vdd 0 ulm_nor2_x1
XL4 y 0 l4 vdd 0 ulm_nor2_x1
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

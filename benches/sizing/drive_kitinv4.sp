* Drive bench of sg13g2_inv_4 beside ulm_inv_x4
* The kit inverter drives sixteen ulm_inv_x1 inputs and 8 fF, four times the
* FO4 load of the ulm_inv_x1 bench (final_inv.sp). Its input edge comes from the
* ulm_inv_x4 driver of drive_inv4.sp and is slower under the kit cell's larger input.
* Run by signoff sim signoff/ulm_design.toml drive_kitinv4 --schematic, which supplies the
* models, corner, {vdd} and the cells.
.param cw=8f
VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VIN in 0 PULSE(0 {vdd} 0.2n 20p 20p 1.48n 3n)
* shaping stage, FO4 + wire
XS in n1 vdd 0 ulm_inv_x4
XD1 n1 d1 vdd 0 ulm_inv_x4
XD2 n1 d2 vdd 0 ulm_inv_x4
XD3 n1 d3 vdd 0 ulm_inv_x4
C1 n1 0 {cw}
* driver stage, drives the cell under test + 3 copies + wire
XDRV n1 a vdd 0 ulm_inv_x4
XE1 a e1 vdd 0 ulm_inv_x4
XE2 a e2 vdd 0 ulm_inv_x4
XE3 a e3 vdd 0 ulm_inv_x4
C2 a 0 {cw}
* cell under test on its own supply
XDUT y a vdut 0 sg13g2_inv_4
XL1 y l1 vdd 0 ulm_inv_x1
XL2 y l2 vdd 0 ulm_inv_x1
XL3 y l3 vdd 0 ulm_inv_x1
XL4 y l4 vdd 0 ulm_inv_x1
XL5 y l5 vdd 0 ulm_inv_x1
XL6 y l6 vdd 0 ulm_inv_x1
XL7 y l7 vdd 0 ulm_inv_x1
XL8 y l8 vdd 0 ulm_inv_x1
XL9 y l9 vdd 0 ulm_inv_x1
XL10 y l10 vdd 0 ulm_inv_x1
XL11 y l11 vdd 0 ulm_inv_x1
XL12 y l12 vdd 0 ulm_inv_x1
XL13 y l13 vdd 0 ulm_inv_x1
XL14 y l14 vdd 0 ulm_inv_x1
XL15 y l15 vdd 0 ulm_inv_x1
XL16 y l16 vdd 0 ulm_inv_x1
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
.endc
.end

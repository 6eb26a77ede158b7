* Drive bench of ulm_inv_x4 against ulm_inv_x1, with the NMOS width of cell swept
* The inverter under test drives sixteen ulm_inv_x1 inputs and 8 fF, four times the
* FO4 load of the ulm_inv_x1 bench (final_inv.sp), from an input edge of its own.
* Run by signoff sim signoff/ulm_design.toml drive_inv4 --schematic, which supplies the
* models, corner, {vdd} and ulm_inv_x1.
.param wn=1.2 wp=1.68 cw=8f
.subckt cell Y A B VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w={wn*1u} l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp*1u} l=0.13u ng=1
.ends
VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VIN in 0 PULSE(0 {vdd} 0.2n 20p 20p 1.48n 3n)
* shaping stage, FO4 + wire
XS n1 in 0 vdd 0 cell
XD1 d1 n1 0 vdd 0 cell
XD2 d2 n1 0 vdd 0 cell
XD3 d3 n1 0 vdd 0 cell
C1 n1 0 {cw}
* driver stage, drives the cell under test + 3 copies + wire
XDRV a n1 0 vdd 0 cell
XE1 e1 a 0 vdd 0 cell
XE2 e2 a 0 vdd 0 cell
XE3 e3 a 0 vdd 0 cell
C2 a 0 {cw}
* cell under test on its own supply
XDUT y a 0 vdut 0 cell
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
* NMOS widths in nm; every figure carries its width as a suffix
foreach nm 1000 1100 1200
  let wn_um = $nm/1000
  alterparam wn=$&wn_um
  reset
  tran 1p 3.4n
  meas tran tphl_n{$nm} trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran tplh_n{$nm} trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
  meas tran trin_n{$nm} trig v(a) val=$&low rise=1 targ v(a) val=$&high rise=1
  meas tran tfin_n{$nm} trig v(a) val=$&high fall=1 targ v(a) val=$&low fall=1
  meas tran trout_n{$nm} trig v(y) val=$&low rise=1 targ v(y) val=$&high rise=1
  meas tran tfout_n{$nm} trig v(y) val=$&high fall=1 targ v(y) val=$&low fall=1
  meas tran q_n{$nm} integ i(vdut) from=0.1n to=3.1n
end
.endc
.end

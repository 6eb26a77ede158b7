* ulm_latbit_x1 energy per cycle on one column of the 8x8 array at 10 MHz
* Run by signoff sim signoff/ulm_design.toml latbit_energy --schematic, which supplies the models, corner, {vdd} and cells.
.param cm2=0.169121f rm2=2.53519 lrow=5.04 creg=1.0f

* SUPPLIES AND CLOCK
VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VLO lo 0 0
VCLK clk 0 PULSE(0 {vdd} 50n 125p 125p 49.875n 100n)

* COLUMN WIRE
* Metal2, 5.04 um per row, capture register at the row 0 end, kit's fitted values per um.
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
* Column write line with the D pins of all eight rows and the column wire.
VSD sd 0 PWL(0 {vdd} 20n {vdd} 20.02n 0 451n 0 451.02n {vdd} 651n {vdd} 651.02n 0)
XWD sd d vdd 0 ulm_inv_x1
CD d 0 {8*lrow*cm2}
VID d pd 0

* CELL UNDER TEST, ROW 7
* WE and RE drivers each carry three more bits of the word and 2 fF.
VSWE swe 0 PWL(0 {vdd} 25n {vdd} 25.02n 0 30n 0 30.02n {vdd} 452n {vdd} 452.02n 0 457n 0 457.02n {vdd} 952n {vdd} 952.02n 0 957n 0 957.02n {vdd} 1052n {vdd} 1052.02n 0 1057n 0 1057.02n {vdd})
XWE swe we vdd 0 ulm_inv_x1
VIWE we pwe 0
XWEL1 lo we lo wl1 vdd 0 ulm_latbit_x1
XWEL2 lo we lo wl2 vdd 0 ulm_latbit_x1
XWEL3 lo we lo wl3 vdd 0 ulm_latbit_x1
CWE we 0 2f
VSRE sre 0 PWL(0 {vdd} 151n {vdd} 151.02n 0 351n 0 351.02n {vdd} 751n {vdd} 751.02n 0 851n 0 851.02n {vdd})
XRE sre re vdd 0 ulm_inv_x1
VIRE re pre 0
XREL1 lo lo re rl1 vdd 0 ulm_latbit_x1
XREL2 lo lo re rl2 vdd 0 ulm_latbit_x1
XREL3 lo lo re rl3 vdd 0 ulm_latbit_x1
CRE re 0 2f
XDUT pd pwe pre rbl7 vdut 0 ulm_latbit_x1

* NEIGHBOUR, ROW 0
* Read whenever the cell under test is not. It holds 0 and is written to 1 at 652 ns.
VNWE nwe 0 PWL(0 0 5n 0 5.02n {vdd} 10n {vdd} 10.02n 0 652n 0 652.02n {vdd} 657n {vdd} 657.02n 0)
VSNRE snre 0 PWL(0 0 151n 0 151.02n {vdd} 351n {vdd} 351.02n 0 751n 0 751.02n {vdd} 851n {vdd} 851.02n 0)
XNRE snre nre vdd 0 ulm_inv_x1
XNREL1 lo lo nre nl1 vdd 0 ulm_latbit_x1
XNREL2 lo lo nre nl2 vdd 0 ulm_latbit_x1
XNREL3 lo lo nre nl3 vdd 0 ulm_latbit_x1
CNRE nre 0 2f
XN0 d nwe nre rbl0 vdd 0 ulm_latbit_x1

* QUIET ROWS 1 TO 6, HOLDING 0
VQWE qwe 0 PWL(0 0 5n 0 5.02n {vdd} 10n {vdd} 10.02n 0)
XQ1 d qwe lo rbl1 vdd 0 ulm_latbit_x1
XQ2 d qwe lo rbl2 vdd 0 ulm_latbit_x1
XQ3 d qwe lo rbl3 vdd 0 ulm_latbit_x1
XQ4 d qwe lo rbl4 vdd 0 ulm_latbit_x1
XQ5 d qwe lo rbl5 vdd 0 ulm_latbit_x1
XQ6 d qwe lo rbl6 vdd 0 ulm_latbit_x1

.control
set num_threads=1
let vs = @vdd[dc]
let tol = 0.1*vs
tran 10p 1150n 0 20p

* CHARGE PER CYCLE
* Cycles run from one rising clock edge to the next, every event 1 ns after the edge.
meas tran qv0 integ i(vdut) from=50n to=150n
meas tran qv1 integ i(vdut) from=150n to=250n
meas tran qv2 integ i(vdut) from=250n to=350n
meas tran qv3 integ i(vdut) from=350n to=450n
meas tran qv4 integ i(vdut) from=450n to=550n
meas tran qv5 integ i(vdut) from=550n to=650n
meas tran qv6 integ i(vdut) from=650n to=750n
meas tran qv7 integ i(vdut) from=750n to=850n
meas tran qv8 integ i(vdut) from=850n to=950n
meas tran qv9 integ i(vdut) from=950n to=1050n
meas tran qv10 integ i(vdut) from=1050n to=1150n

* CHARGE INTO THE PINS WHILE THEY RISE OR STAY HIGH
meas tran qre1 integ i(vire) from=151n to=153n
meas tran qre7 integ i(vire) from=751n to=753n
meas tran qwe4 integ i(viwe) from=452n to=454n
meas tran qwe9 integ i(viwe) from=952n to=954n
meas tran qwe10 integ i(viwe) from=1052n to=1054n
meas tran qd6 integ i(vid) from=651n to=653n
meas tran qd9 integ i(vid) from=951n to=960n
meas tran qd10 integ i(vid) from=1051n to=1060n

* ENERGY IN FJ
let e_idle1 = -1e15*vs*qv0
let e_read_rise = -1e15*vs*qv1 + 1e15*vs*qre1
let e_read_held1 = -1e15*vs*qv2
let e_read_end1 = -1e15*vs*qv3
let e_write_fall = -1e15*vs*qv4 + 1e15*vs*qwe4
let e_idle0 = -1e15*vs*qv5
let e_dtoggle0 = -1e15*vs*qv6 + 1e15*vs*qd6
let e_read_fall = -1e15*vs*qv7 + 1e15*vs*qre7
let e_read_end0 = -1e15*vs*qv8
let e_write_rise = -1e15*vs*qv9 + 1e15*vs*(qwe9+qd9)
let e_write_same1 = -1e15*vs*qv10 + 1e15*vs*(qwe10+qd10)
let e_read1 = e_read_rise + e_read_end1
let e_read0 = e_read_fall + e_read_end0
let e_write = (e_write_fall + e_write_rise)/2
let e_in_re = 1e15*vs*(qre1+qre7)/2
let e_in_we = 1e15*vs*(qwe4+qwe9)/2
let e_in_d = 1e15*vs*qd9
print e_idle1 e_idle0 e_read_rise e_read_held1 e_read_end1 e_read_fall e_read_end0
print e_write_fall e_write_rise e_write_same1 e_dtoggle0
print e_read1 e_read0 e_write e_in_re e_in_we e_in_d

* LEAKAGE AT THE END OF IDLE CYCLES
meas tran i_idle1 avg i(vdut) from=140n to=150n
meas tran i_idle0 avg i(vdut) from=640n to=650n
meas tran i_read1 avg i(vdut) from=340n to=350n
let leak_pa = -1e12*(i_idle1+i_idle0)/2
let leak_read1_pa = -1e12*i_read1
print leak_pa leak_read1_pa

* CHECKS OF THE STORED BIT AND THE CAPTURED RBL
let errors = 0
meas tran bit0 find v(xdut.q) at=149.5n
let errors = errors + (abs(bit0 - vs) gt tol)
meas tran bit1 find v(xdut.q) at=249.5n
let errors = errors + (abs(bit1 - vs) gt tol)
meas tran bit2 find v(xdut.q) at=349.5n
let errors = errors + (abs(bit2 - vs) gt tol)
meas tran bit3 find v(xdut.q) at=449.5n
let errors = errors + (abs(bit3 - vs) gt tol)
meas tran bit4 find v(xdut.q) at=549.5n
let errors = errors + (abs(bit4 - 0) gt tol)
meas tran bit5 find v(xdut.q) at=649.5n
let errors = errors + (abs(bit5 - 0) gt tol)
meas tran bit6 find v(xdut.q) at=749.5n
let errors = errors + (abs(bit6 - 0) gt tol)
meas tran bit7 find v(xdut.q) at=849.5n
let errors = errors + (abs(bit7 - 0) gt tol)
meas tran bit8 find v(xdut.q) at=949.5n
let errors = errors + (abs(bit8 - 0) gt tol)
meas tran bit9 find v(xdut.q) at=1049.5n
let errors = errors + (abs(bit9 - vs) gt tol)
meas tran bit10 find v(xdut.q) at=1149.5n
let errors = errors + (abs(bit10 - vs) gt tol)
meas tran cap0 find v(capq) at=249.5n
let errors = errors + (abs(cap0 - 0) gt tol)
meas tran cap1 find v(capq) at=349.5n
let errors = errors + (abs(cap1 - vs) gt tol)
meas tran cap2 find v(capq) at=449.5n
let errors = errors + (abs(cap2 - vs) gt tol)
meas tran cap3 find v(capq) at=549.5n
let errors = errors + (abs(cap3 - 0) gt tol)
meas tran cap4 find v(capq) at=649.5n
let errors = errors + (abs(cap4 - 0) gt tol)
meas tran cap5 find v(capq) at=749.5n
let errors = errors + (abs(cap5 - 0) gt tol)
meas tran cap6 find v(capq) at=849.5n
let errors = errors + (abs(cap6 - vs) gt tol)
meas tran cap7 find v(capq) at=949.5n
let errors = errors + (abs(cap7 - 0) gt tol)
meas tran cap8 find v(capq) at=1049.5n
let errors = errors + (abs(cap8 - vs) gt tol)
meas tran cap9 find v(capq) at=1149.5n
let errors = errors + (abs(cap9 - vs) gt tol)
print errors
.endc
.end

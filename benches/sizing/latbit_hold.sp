* ulm_latbit_x1 held bit against reads on its column and against the write line
* Run by signoff sim signoff/ulm_design.toml latbit_hold --schematic, which supplies the models, corner, {vdd} and cells.
.param cm2=0.169121f rm2=2.53519 lrow=5.04 creg=1.0f

* SUPPLIES
VDD vdd 0 {vdd}
VLO lo 0 0

* COLUMN WIRE AND CAPTURE REGISTER
* Metal2, 5.04 um per row, kit's fitted values per um, register at the row 0 end.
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
VCLK clk 0 PULSE(0 {vdd} 50n 125p 125p 49.875n 100n)
XCAP rbl0 clk capq vdd 0 ulm_tspc_dff_x1
CQ capq 0 2f
CREG rbl0 0 {creg}

* WRITE DRIVER
* D is 0 until 10 ns and 1 from 10 ns to 20 ns for the first writes. While both bits hold
* (20 ns to 420 ns and 440 ns to 840 ns) it stays put during the reads and toggles every 10 ns
* from 230 ns and from 650 ns. It is 1 from 420 ns and 0 from 430 ns for the second writes.
VSD sd 0 PWL(0 {vdd} 10n {vdd} 10.02n 0 230n 0 230.02n {vdd} 240n {vdd} 240.02n 0 250n 0
+ 250.02n {vdd} 260n {vdd} 260.02n 0 270n 0 270.02n {vdd} 280n {vdd} 280.02n 0 290n 0 290.02n {vdd}
+ 300n {vdd} 300.02n 0 310n 0 310.02n {vdd} 320n {vdd} 320.02n 0 330n 0 330.02n {vdd} 340n {vdd}
+ 340.02n 0 350n 0 350.02n {vdd} 360n {vdd} 360.02n 0 370n 0 370.02n {vdd} 380n {vdd} 380.02n 0
+ 390n 0 390.02n {vdd} 400n {vdd} 400.02n 0 410n 0 410.02n {vdd} 420n {vdd} 420.02n 0 430n 0
+ 430.02n {vdd} 650n {vdd} 650.02n 0 660n 0 660.02n {vdd} 670n {vdd} 670.02n 0 680n 0 680.02n {vdd}
+ 690n {vdd} 690.02n 0 700n 0 700.02n {vdd} 710n {vdd} 710.02n 0 720n 0 720.02n {vdd} 730n {vdd}
+ 730.02n 0 740n 0 740.02n {vdd} 750n {vdd} 750.02n 0 760n 0 760.02n {vdd} 770n {vdd} 770.02n 0
+ 780n 0 780.02n {vdd} 790n {vdd} 790.02n 0 800n 0 800.02n {vdd} 810n {vdd} 810.02n 0 820n 0
+ 820.02n {vdd} 830n {vdd} 830.02n 0)
XWD sd d vdd 0 ulm_inv_x1
CD d 0 {8*lrow*cm2}

* CELL UNDER TEST, ROW 7
* Written to 1 at 12 ns and to 0 at 432 ns. From 30 ns and from 450 ns it is read for 10 ns
* and idle for 10 ns, ten times, and it is read from 230 ns to 420 ns and from 650 ns to 840 ns.
VSWE swe 0 PWL(0 {vdd} 12n {vdd} 12.02n 0 17n 0 17.02n {vdd} 432n {vdd} 432.02n 0 437n 0 437.02n {vdd})
XWE swe we vdd 0 ulm_inv_x1
XWEL1 lo we lo wl1 vdd 0 ulm_latbit_x1
XWEL2 lo we lo wl2 vdd 0 ulm_latbit_x1
XWEL3 lo we lo wl3 vdd 0 ulm_latbit_x1
CWE we 0 2f
VSRE sre 0 PWL(0 {vdd} 30n {vdd} 30.02n 0 40n 0 40.02n {vdd} 50n {vdd} 50.02n 0 60n 0 60.02n {vdd}
+ 70n {vdd} 70.02n 0 80n 0 80.02n {vdd} 90n {vdd} 90.02n 0 100n 0 100.02n {vdd} 110n {vdd} 110.02n 0
+ 120n 0 120.02n {vdd} 130n {vdd} 130.02n 0 140n 0 140.02n {vdd} 150n {vdd} 150.02n 0 160n 0
+ 160.02n {vdd} 170n {vdd} 170.02n 0 180n 0 180.02n {vdd} 190n {vdd} 190.02n 0 200n 0 200.02n {vdd}
+ 210n {vdd} 210.02n 0 220n 0 220.02n {vdd} 230n {vdd} 230.02n 0 420n 0 420.02n {vdd} 450n {vdd}
+ 450.02n 0 460n 0 460.02n {vdd} 470n {vdd} 470.02n 0 480n 0 480.02n {vdd} 490n {vdd} 490.02n 0
+ 500n 0 500.02n {vdd} 510n {vdd} 510.02n 0 520n 0 520.02n {vdd} 530n {vdd} 530.02n 0 540n 0
+ 540.02n {vdd} 550n {vdd} 550.02n 0 560n 0 560.02n {vdd} 570n {vdd} 570.02n 0 580n 0 580.02n {vdd}
+ 590n {vdd} 590.02n 0 600n 0 600.02n {vdd} 610n {vdd} 610.02n 0 620n 0 620.02n {vdd} 630n {vdd}
+ 630.02n 0 640n 0 640.02n {vdd} 650n {vdd} 650.02n 0 840n 0 840.02n {vdd})
XRE sre re vdd 0 ulm_inv_x1
XREL1 lo lo re rl1 vdd 0 ulm_latbit_x1
XREL2 lo lo re rl2 vdd 0 ulm_latbit_x1
XREL3 lo lo re rl3 vdd 0 ulm_latbit_x1
CRE re 0 2f
XDUT d we re rbl7 vdd 0 ulm_latbit_x1

* NEIGHBOUR, ROW 0
* Holds the other value, written at 2 ns and 422 ns, and is read while the cell under test is idle
* in the first 200 ns of each half.
VNWE nwe 0 PWL(0 0 2n 0 2.02n {vdd} 7n {vdd} 7.02n 0 422n 0 422.02n {vdd} 427n {vdd} 427.02n 0)
VSNRE snre 0 PWL(0 {vdd} 40n {vdd} 40.02n 0 50n 0 50.02n {vdd} 60n {vdd} 60.02n 0 70n 0 70.02n {vdd}
+ 80n {vdd} 80.02n 0 90n 0 90.02n {vdd} 100n {vdd} 100.02n 0 110n 0 110.02n {vdd} 120n {vdd}
+ 120.02n 0 130n 0 130.02n {vdd} 140n {vdd} 140.02n 0 150n 0 150.02n {vdd} 160n {vdd} 160.02n 0
+ 170n 0 170.02n {vdd} 180n {vdd} 180.02n 0 190n 0 190.02n {vdd} 200n {vdd} 200.02n 0 210n 0
+ 210.02n {vdd} 220n {vdd} 220.02n 0 230n 0 230.02n {vdd} 460n {vdd} 460.02n 0 470n 0 470.02n {vdd}
+ 480n {vdd} 480.02n 0 490n 0 490.02n {vdd} 500n {vdd} 500.02n 0 510n 0 510.02n {vdd} 520n {vdd}
+ 520.02n 0 530n 0 530.02n {vdd} 540n {vdd} 540.02n 0 550n 0 550.02n {vdd} 560n {vdd} 560.02n 0
+ 570n 0 570.02n {vdd} 580n {vdd} 580.02n 0 590n 0 590.02n {vdd} 600n {vdd} 600.02n 0 610n 0
+ 610.02n {vdd} 620n {vdd} 620.02n 0 630n 0 630.02n {vdd} 640n {vdd} 640.02n 0 650n 0 650.02n {vdd})
XNRE snre nre vdd 0 ulm_inv_x1
XNREL1 lo lo nre nl1 vdd 0 ulm_latbit_x1
XNREL2 lo lo nre nl2 vdd 0 ulm_latbit_x1
XNREL3 lo lo nre nl3 vdd 0 ulm_latbit_x1
CNRE nre 0 2f
XN0 d nwe nre rbl0 vdd 0 ulm_latbit_x1

* QUIET ROWS 1 TO 6
* Rows 1 to 3 written to 0 at 2 ns and rows 4 to 6 to 1 at 12 ns, RE = 0.
VQW0 qw0 0 PWL(0 0 2n 0 2.02n {vdd} 7n {vdd} 7.02n 0)
VQW1 qw1 0 PWL(0 0 12n 0 12.02n {vdd} 17n {vdd} 17.02n 0)
XQ1 d qw0 lo rbl1 vdd 0 ulm_latbit_x1
XQ2 d qw0 lo rbl2 vdd 0 ulm_latbit_x1
XQ3 d qw0 lo rbl3 vdd 0 ulm_latbit_x1
XQ4 d qw1 lo rbl4 vdd 0 ulm_latbit_x1
XQ5 d qw1 lo rbl5 vdd 0 ulm_latbit_x1
XQ6 d qw1 lo rbl6 vdd 0 ulm_latbit_x1

.control
set num_threads=1
let vs = @vdd[dc]
let tol = 0.1*vs
tran 5p 850n 0 20p

* STORED 1
meas tran q1_reads_min min v(xdut.q) from=25n to=230n
meas tran qb1_reads_max max v(xdut.qb) from=25n to=230n
meas tran q1_d_min min v(xdut.q) from=230n to=420n
meas tran qb1_d_max max v(xdut.qb) from=230n to=420n
meas tran rbl1_low min v(rbl7) from=25n to=230n
meas tran rbl1_high max v(rbl7) from=25n to=230n

* STORED 0
meas tran q0_reads_max max v(xdut.q) from=445n to=650n
meas tran qb0_reads_min min v(xdut.qb) from=445n to=650n
meas tran q0_d_max max v(xdut.q) from=650n to=840n
meas tran qb0_d_min min v(xdut.qb) from=650n to=840n
meas tran rbl0_low min v(rbl7) from=445n to=650n
meas tran rbl0_high max v(rbl7) from=445n to=650n

* DEPARTURE FROM THE RAIL IN MV
let dq1_reads = 1e3*(vs - q1_reads_min)
let dqb1_reads = 1e3*qb1_reads_max
let dq1_d = 1e3*(vs - q1_d_min)
let dqb1_d = 1e3*qb1_d_max
let dq0_reads = 1e3*q0_reads_max
let dqb0_reads = 1e3*(vs - qb0_reads_min)
let dq0_d = 1e3*q0_d_max
let dqb0_d = 1e3*(vs - qb0_d_min)
let worst = dq1_reads
if dq1_d gt worst
  let worst = dq1_d
end
if dq0_reads gt worst
  let worst = dq0_reads
end
if dq0_d gt worst
  let worst = dq0_d
end
let errors = 0
let errors = errors + (dq1_reads gt 1e3*tol)
let errors = errors + (dq1_d gt 1e3*tol)
let errors = errors + (dq0_reads gt 1e3*tol)
let errors = errors + (dq0_d gt 1e3*tol)
print dq1_reads dqb1_reads dq1_d dqb1_d dq0_reads dqb0_reads dq0_d dqb0_d worst errors
print rbl1_low rbl1_high rbl0_low rbl0_high
.endc
.end

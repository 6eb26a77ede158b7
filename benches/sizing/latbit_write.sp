* ulm_latbit_x1 least WE pulse width
* Run by signoff sim signoff/ulm_design.toml latbit_write --schematic, which supplies the models, corner, {vdd} and cells.
.param pw=1
.param cm2=0.169121f lrow=5.04

* SUPPLIES
VDD vdd 0 {vdd}
VLO lo 0 0

* WRITE DRIVER
* D is the column write line, with the D pins of all eight rows and the Metal2 column wire.
* It rises at 20 ns and falls at 50 ns, 5 ns before each WE pulse.
VSD sd 0 PWL(0 {vdd} 20n {vdd} 20.02n 0 50n 0 50.02n {vdd})
XWD sd d vdd 0 ulm_inv_x1
CD d 0 {8*lrow*cm2}

* WE DRIVER
* Pulses of pw ns at the driver input write 1 at 25 ns and 0 at 55 ns. Long pulses write 0 at
* 5 ns and 1 at 40 ns, so each short write starts from the other value.
* The driver carries three more bits of the word and 2 fF.
VSWE swe 0 PWL(0 {vdd} 5n {vdd} 5.02n 0 10n 0 10.02n {vdd}
+ 25n {vdd} 25.02n 0 {25.02n+pw*1n} 0 {25.04n+pw*1n} {vdd}
+ 40n {vdd} 40.02n 0 45n 0 45.02n {vdd}
+ 55n {vdd} 55.02n 0 {55.02n+pw*1n} 0 {55.04n+pw*1n} {vdd})
XWE swe we vdd 0 ulm_inv_x1
XWEL1 lo we lo wl1 vdd 0 ulm_latbit_x1
XWEL2 lo we lo wl2 vdd 0 ulm_latbit_x1
XWEL3 lo we lo wl3 vdd 0 ulm_latbit_x1
CWE we 0 2f

* CELL UNDER TEST
* RE = 0, and another bit of the column holds RBL at 0.
XDUT d we lo lo vdd 0 ulm_latbit_x1

* OTHER ROWS OF THE COLUMN
* RE = 0, rows 1 to 3 written to 0 at 5 ns and rows 4 to 7 to 1 at 21 ns, then WE = 0.
VRW0 rw0 0 PWL(0 0 5n 0 5.02n {vdd} 10n {vdd} 10.02n 0)
VRW1 rw1 0 PWL(0 0 21n 0 21.02n {vdd} 24n {vdd} 24.02n 0)
XR1 d rw0 lo rb1 vdd 0 ulm_latbit_x1
XR2 d rw0 lo rb2 vdd 0 ulm_latbit_x1
XR3 d rw0 lo rb3 vdd 0 ulm_latbit_x1
XR4 d rw1 lo rb4 vdd 0 ulm_latbit_x1
XR5 d rw1 lo rb5 vdd 0 ulm_latbit_x1
XR6 d rw1 lo rb6 vdd 0 ulm_latbit_x1
XR7 d rw1 lo rb7 vdd 0 ulm_latbit_x1

.control
set num_threads=1
let vs = @vdd[dc]
let half = 0.5*vs
let tol = 0.1*vs

* Widths at the driver input in ps; every figure carries its width as a suffix.
* Each short write is checked 13 ns and 14.5 ns after it, long after WE has fallen, and the
* long writes before it must have set the other value.
foreach ps 100 120 140 160 180 200 205 210 215 220 240 260 280 300 400 600 1000
  let width_ns = $ps/1000
  alterparam pw=$&width_ns
  reset
  tran 2p 72n 0 5p
  meas tran pin_{$ps}ps trig v(we) val=$&half td=24n rise=1 targ v(we) val=$&half td=24n fall=1
  meas tran q_start0 find v(xdut.q) at=24n
  meas tran q_one_a find v(xdut.q) at=38n
  meas tran q_one_b find v(xdut.q) at=39.5n
  meas tran q_start1 find v(xdut.q) at=54n
  meas tran q_zero_a find v(xdut.q) at=68n
  meas tran q_zero_b find v(xdut.q) at=69.5n
  let setup_fails = (abs(q_start0 - 0) gt tol) + (abs(q_start1 - vs) gt tol)
  let one_fails = (abs(q_one_a - vs) gt tol) + (abs(q_one_b - vs) gt tol)
  let zero_fails = (abs(q_zero_a - 0) gt tol) + (abs(q_zero_b - 0) gt tol)
  echo setup_fails_{$ps}ps = $&setup_fails
  echo write1_fails_{$ps}ps = $&one_fails
  echo write0_fails_{$ps}ps = $&zero_fails
end

* WE EDGES AND QB IN THE LAST RUN
* Edges at the pin from 20% to 80%, and the time from WE to qb at half VDD in the 1 ns writes.
let lo20 = 0.2*vs
let hi80 = 0.8*vs
meas tran tr_we trig v(we) val=$&lo20 td=24n rise=1 targ v(we) val=$&hi80 td=24n rise=1
meas tran tf_we trig v(we) val=$&hi80 td=25.5n fall=1 targ v(we) val=$&lo20 td=25.5n fall=1
meas tran we_to_qb_fall trig v(we) val=$&half td=24n rise=1 targ v(xdut.qb) val=$&half td=24n fall=1
meas tran we_to_qb_rise trig v(we) val=$&half td=54n rise=1 targ v(xdut.qb) val=$&half td=54n rise=1
.endc
.end

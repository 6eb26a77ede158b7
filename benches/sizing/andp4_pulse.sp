* ulm_andp4_x1 least CLK low and high widths
* Run by signoff sim signoff/ulm_design.toml andp4_pulse --schematic, which supplies the models, corner, {vdd} and cells.
.param thi=1 tlo=1

* SUPPLIES AND CLOCKS
VDD vdd 0 {vdd}
VHI hi 0 {vdd}
VCLKL clkl 0 PULSE({vdd} 0 4.96875n 0.0625n 0.0625n {tlo*1n-0.0625n} 10n)
VCLKH clkh 0 PULSE(0 {vdd} 4.96875n 0.0625n 0.0625n {thi*1n-0.0625n} 10n)

* Every input net carries 2.3 fF for one more ulm_andp4_x1 input and the wire, and Y carries 2.75 fF for three ulm_orp8_x1 inputs and the wire.

* LOW WIDTH, INPUTS SETTLED IN THE LONG HIGH PHASE
VSL0 sl0 0 PWL(0 0 11.000n 0 11.020n {vdd} 21.000n {vdd} 21.020n 0 31.000n 0 31.020n {vdd} 41.000n {vdd} 41.020n 0 51.000n 0 51.020n {vdd} 61.000n {vdd} 61.020n 0)
VSLX slx 0 PWL(0 0 31.000n 0 31.020n {vdd} 41.000n {vdd} 41.020n 0)
XDL0 sl0 al0 vdd 0 ulm_inv_x1
CAL0 al0 0 2.3f
XDLX slx alx vdd 0 ulm_inv_x1
CALX alx 0 2.3f
XL al0 alx alx alx clkl yl vdd 0 ulm_andp4_x1
CYL yl 0 2.75f

* HIGH WIDTH, X DISCHARGED FROM 1 BEFORE AN EVALUATION WITH NO INPUT AT 0
* A0 rises in the long low phase after X has charged, so the short high phase only has to discharge X.
VSH0 sh0 0 PWL(0 {vdd} 12.000n {vdd} 12.020n 0 25.000n 0 25.020n {vdd} 32.000n {vdd} 32.020n 0 45.000n 0 45.020n {vdd} 52.000n {vdd} 52.020n 0)
XDH0 sh0 ah0 vdd 0 ulm_inv_x1
CAH0 ah0 0 2.3f
XH ah0 hi hi hi clkh yh vdd 0 ulm_andp4_x1
CYH yh 0 2.75f

.control
set num_threads=1
let vs = @vdd[dc]
let tol = 0.1*vs
* Widths in ps; every figure carries its width as a suffix
foreach ps 70 80 90 100 110 120 130 140 150 170 200 220 250 300 400
  let width_ns = $ps/1000
  alterparam thi=$&width_ns
  alterparam tlo=$&width_ns
  reset
  tran 2p 70n 0 20p
  let bad_h = 0
  let bad_l = 0
  meas tran l0_{$ps}ps find v(yl) at=14.9n
  let bad_l = bad_l + (abs(l0_{$ps}ps - vs) gt tol)
  meas tran l1_{$ps}ps find v(yl) at=24.9n
  let bad_l = bad_l + (abs(l1_{$ps}ps - 0) gt tol)
  meas tran l2_{$ps}ps find v(yl) at=34.9n
  let bad_l = bad_l + (abs(l2_{$ps}ps - vs) gt tol)
  meas tran l3_{$ps}ps find v(yl) at=44.9n
  let bad_l = bad_l + (abs(l3_{$ps}ps - 0) gt tol)
  meas tran l4_{$ps}ps find v(yl) at=54.9n
  let bad_l = bad_l + (abs(l4_{$ps}ps - vs) gt tol)
  meas tran l5_{$ps}ps find v(yl) at=64.9n
  let bad_l = bad_l + (abs(l5_{$ps}ps - 0) gt tol)
  meas tran h0_{$ps}ps find v(yh) at=14.9n
  let bad_h = bad_h + (abs(h0_{$ps}ps - 0) gt tol)
  meas tran h1_{$ps}ps find v(yh) at=24.9n
  let bad_h = bad_h + (abs(h1_{$ps}ps - vs) gt tol)
  meas tran h2_{$ps}ps find v(yh) at=34.9n
  let bad_h = bad_h + (abs(h2_{$ps}ps - 0) gt tol)
  meas tran h3_{$ps}ps find v(yh) at=44.9n
  let bad_h = bad_h + (abs(h3_{$ps}ps - vs) gt tol)
  meas tran h4_{$ps}ps find v(yh) at=54.9n
  let bad_h = bad_h + (abs(h4_{$ps}ps - 0) gt tol)
  meas tran h5_{$ps}ps find v(yh) at=64.9n
  let bad_h = bad_h + (abs(h5_{$ps}ps - vs) gt tol)
  echo low_fails_{$ps}ps = $&bad_l
  echo high_fails_{$ps}ps = $&bad_h
end
.endc
.end

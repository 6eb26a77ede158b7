* ulm_orp8_x1 least CLK high and low widths
* Run by signoff sim signoff/ulm_design.toml orp8_pulse --schematic, which supplies the models, corner, {vdd} and cells.
.param thi=1 tlo=1

* SUPPLIES AND CLOCKS
VDD vdd 0 {vdd}
VLO lo 0 0
VCLKH clkh 0 PULSE(0 {vdd} 4.96875n 0.0625n 0.0625n {thi*1n-0.0625n} 10n)
VCLKL clkl 0 PULSE({vdd} 0 4.96875n 0.0625n 0.0625n {tlo*1n-0.0625n} 10n)

* Every input net carries 2.5 fF for two more ulm_orp8_x1 inputs and the wire, and Y carries 2.6 fF for two ulm_andp4_x1 inputs and the wire.

* HIGH WIDTH, INPUTS SETTLED IN THE LONG LOW PHASE
VSH0 sh0 0 PWL(0 {vdd} 11.000n {vdd} 11.020n 0 21.000n 0 21.020n {vdd} 31.000n {vdd} 31.020n 0 41.000n 0 41.020n {vdd} 51.000n {vdd} 51.020n 0 61.000n 0 61.020n {vdd})
VSHX shx 0 PWL(0 {vdd} 31.000n {vdd} 31.020n 0 41.000n 0 41.020n {vdd})
XDH0 sh0 ah0 vdd 0 ulm_inv_x1
CAH0 ah0 0 2.5f
XDHX shx ahx vdd 0 ulm_inv_x1
CAHX ahx 0 2.5f
XH ah0 ahx ahx ahx ahx ahx ahx ahx clkh yh vdd 0 ulm_orp8_x1
CYH yh 0 2.6f

* LOW WIDTH, X PRECHARGED FROM 0 BEFORE AN EVALUATION WITH NO INPUT
* A0 falls in the long high phase after X has discharged, so the short low phase only has to restore X.
VSL0 sl0 0 PWL(0 0 12.000n 0 12.020n {vdd} 25.000n {vdd} 25.020n 0 32.000n 0 32.020n {vdd} 45.000n {vdd} 45.020n 0 52.000n 0 52.020n {vdd})
XDL0 sl0 al0 vdd 0 ulm_inv_x1
CAL0 al0 0 2.5f
XL al0 lo lo lo lo lo lo lo clkl yl vdd 0 ulm_orp8_x1
CYL yl 0 2.6f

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
  echo high_fails_{$ps}ps = $&bad_h
  echo low_fails_{$ps}ps = $&bad_l
end
.endc
.end

* ulm_orp8_x1 least CLK high and low widths, tt, 1.20 V, 25 C
.lib cornerMOSlv.lib mos_tt
.temp 25
.param thi=1 tlo=1

.subckt ulm_orp8_x1 A0 A1 A2 A3 A4 A5 A6 A7 CLK Y VDD VSS
XMP0 x CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMN0 x A0 foot VSS sg13_lv_nmos w=0.30u l=0.13u
XMN1 x A1 foot VSS sg13_lv_nmos w=0.30u l=0.13u
XMN2 x A2 foot VSS sg13_lv_nmos w=0.30u l=0.13u
XMN3 x A3 foot VSS sg13_lv_nmos w=0.30u l=0.13u
XMN4 x A4 foot VSS sg13_lv_nmos w=0.30u l=0.13u
XMN5 x A5 foot VSS sg13_lv_nmos w=0.30u l=0.13u
XMN6 x A6 foot VSS sg13_lv_nmos w=0.30u l=0.13u
XMN7 x A7 foot VSS sg13_lv_nmos w=0.30u l=0.13u
XMN8 foot CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP1 l x VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMN9 mid x foot VSS sg13_lv_nmos w=0.30u l=0.13u
XMN10 l CLK mid VSS sg13_lv_nmos w=0.30u l=0.13u
XMP2 lb l VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMN11 lb l VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP3 Y lb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN12 Y lb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends

.subckt ulm_inv_x1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ends

* SUPPLIES AND CLOCKS
VDD vdd 0 1.2
VLO lo 0 0
VCLKH clkh 0 PULSE(0 1.2 4.96875n 0.0625n 0.0625n {thi*1n-0.0625n} 10n)
VCLKL clkl 0 PULSE(1.2 0 4.96875n 0.0625n 0.0625n {tlo*1n-0.0625n} 10n)

* Every input net carries 2.5 fF for two more ulm_orp8_x1 inputs and the wire, and Y carries 2.6 fF for two ulm_andp4_x1 inputs and the wire.

* HIGH WIDTH, INPUTS SETTLED IN THE LONG LOW PHASE
VSH0 sh0 0 PWL(0 1.2 11.000n 1.2 11.020n 0 21.000n 0 21.020n 1.2 31.000n 1.2 31.020n 0 41.000n 0 41.020n 1.2 51.000n 1.2 51.020n 0 61.000n 0 61.020n 1.2)
VSHX shx 0 PWL(0 1.2 31.000n 1.2 31.020n 0 41.000n 0 41.020n 1.2)
XDH0 sh0 ah0 vdd 0 ulm_inv_x1
CAH0 ah0 0 2.5f
XDHX shx ahx vdd 0 ulm_inv_x1
CAHX ahx 0 2.5f
XH ah0 ahx ahx ahx ahx ahx ahx ahx clkh yh vdd 0 ulm_orp8_x1
CYH yh 0 2.6f

* LOW WIDTH, X PRECHARGED FROM 0 BEFORE AN EVALUATION WITH NO INPUT
* A0 falls in the long high phase after X has discharged, so the short low phase only has to restore X.
VSL0 sl0 0 PWL(0 0 12.000n 0 12.020n 1.2 25.000n 1.2 25.020n 0 32.000n 0 32.020n 1.2 45.000n 1.2 45.020n 0 52.000n 0 52.020n 1.2)
XDL0 sl0 al0 vdd 0 ulm_inv_x1
CAL0 al0 0 2.5f
XL al0 lo lo lo lo lo lo lo clkl yl vdd 0 ulm_orp8_x1
CYL yl 0 2.6f

.control
set num_threads=1
foreach w 0.07 0.08 0.09 0.1 0.11 0.12 0.13 0.14 0.15 0.17 0.2 0.22 0.25 0.3 0.4
  alterparam thi=$w
  alterparam tlo=$w
  reset
  tran 2p 70n 0 20p
  let bad_h = 0
  let bad_l = 0
  meas tran h0 find v(yh) at=14.9n
  if abs(h0 - 0) > 0.120
    let bad_h = bad_h + 1
  end
  meas tran h1 find v(yh) at=24.9n
  if abs(h1 - 1.2) > 0.120
    let bad_h = bad_h + 1
  end
  meas tran h2 find v(yh) at=34.9n
  if abs(h2 - 0) > 0.120
    let bad_h = bad_h + 1
  end
  meas tran h3 find v(yh) at=44.9n
  if abs(h3 - 1.2) > 0.120
    let bad_h = bad_h + 1
  end
  meas tran h4 find v(yh) at=54.9n
  if abs(h4 - 0) > 0.120
    let bad_h = bad_h + 1
  end
  meas tran h5 find v(yh) at=64.9n
  if abs(h5 - 1.2) > 0.120
    let bad_h = bad_h + 1
  end
  meas tran l0 find v(yl) at=14.9n
  if abs(l0 - 1.2) > 0.120
    let bad_l = bad_l + 1
  end
  meas tran l1 find v(yl) at=24.9n
  if abs(l1 - 0) > 0.120
    let bad_l = bad_l + 1
  end
  meas tran l2 find v(yl) at=34.9n
  if abs(l2 - 1.2) > 0.120
    let bad_l = bad_l + 1
  end
  meas tran l3 find v(yl) at=44.9n
  if abs(l3 - 0) > 0.120
    let bad_l = bad_l + 1
  end
  meas tran l4 find v(yl) at=54.9n
  if abs(l4 - 1.2) > 0.120
    let bad_l = bad_l + 1
  end
  meas tran l5 find v(yl) at=64.9n
  if abs(l5 - 0) > 0.120
    let bad_l = bad_l + 1
  end
  echo width_ns $w high_fails $&bad_h low_fails $&bad_l
end
.endc
.end

* ulm_andp4_x1 evaluation and hold at 10 MHz, ff, 1.32 V, 125 C
.lib cornerMOSlv.lib mos_ff
.temp 125

.subckt ulm_andp4_x1 A0 A1 A2 A3 CLK Y VDD VSS
XMP0 head CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP1 x A0 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMP2 x A1 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMP3 x A2 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMP4 x A3 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMN0 x CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN1 l x VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP5 mid x head VDD sg13_lv_pmos w=0.30u l=0.13u
XMP6 l CLK mid VDD sg13_lv_pmos w=0.30u l=0.13u
XMP7 lb l VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMN2 lb l VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP8 Y lb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN3 Y lb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends

.subckt ulm_inv_x1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ends

* SUPPLIES AND CLOCK
VDD vdd 0 1.32
VCLK clk 0 PULSE(1.32 0 49.9375n 0.1250n 0.1250n 49.8750n 100n)

* INPUT SOURCES
* no input at 0, one (A0) and all four, each held for two cycles, then single cycles
* Every input net carries 2.3 fF for one more ulm_andp4_x1 input and the wire, and Y carries 2.75 fF for three ulm_orp8_x1 inputs and the wire.
VS0 s0 0 PWL(0 0 201.000n 0 201.020n 1.32 601.000n 1.32 601.020n 0 701.000n 0 701.020n 1.32 801.000n 1.32 801.020n 0 901.000n 0 901.020n 1.32 1001.000n 1.32 1001.020n 0)
VSX sx 0 PWL(0 0 401.000n 0 401.020n 1.32 601.000n 1.32 601.020n 0 901.000n 0 901.020n 1.32 1001.000n 1.32 1001.020n 0)
XD0 s0 a0 vdd 0 ulm_inv_x1
CA0 a0 0 2.3f
XD1 sx a1 vdd 0 ulm_inv_x1
CA1 a1 0 2.3f
XD2 sx a2 vdd 0 ulm_inv_x1
CA2 a2 0 2.3f
XD3 sx a3 vdd 0 ulm_inv_x1
CA3 a3 0 2.3f

* CELL UNDER TEST
XDUT a0 a1 a2 a3 clk y vdd 0 ulm_andp4_x1
CY y 0 2.75f

.control
set num_threads=1
tran 10p 1100n 0 100p

* Y AT THE END OF EVERY PHASE
let bad = 0
meas tran y_c0_eval find v(y) at=99.5n
if abs(y_c0_eval - 1.32) > 0.132
  let bad = bad + 1
end
meas tran y_c1_hold find v(y) at=149.5n
if abs(y_c1_hold - 1.32) > 0.132
  let bad = bad + 1
end
meas tran y_c1_eval find v(y) at=199.5n
if abs(y_c1_eval - 1.32) > 0.132
  let bad = bad + 1
end
meas tran y_c2_hold find v(y) at=249.5n
if abs(y_c2_hold - 1.32) > 0.132
  let bad = bad + 1
end
meas tran y_c2_eval find v(y) at=299.5n
if abs(y_c2_eval - 0) > 0.132
  let bad = bad + 1
end
meas tran y_c3_hold find v(y) at=349.5n
if abs(y_c3_hold - 0) > 0.132
  let bad = bad + 1
end
meas tran y_c3_eval find v(y) at=399.5n
if abs(y_c3_eval - 0) > 0.132
  let bad = bad + 1
end
meas tran y_c4_hold find v(y) at=449.5n
if abs(y_c4_hold - 0) > 0.132
  let bad = bad + 1
end
meas tran y_c4_eval find v(y) at=499.5n
if abs(y_c4_eval - 0) > 0.132
  let bad = bad + 1
end
meas tran y_c5_hold find v(y) at=549.5n
if abs(y_c5_hold - 0) > 0.132
  let bad = bad + 1
end
meas tran y_c5_eval find v(y) at=599.5n
if abs(y_c5_eval - 0) > 0.132
  let bad = bad + 1
end
meas tran y_c6_hold find v(y) at=649.5n
if abs(y_c6_hold - 0) > 0.132
  let bad = bad + 1
end
meas tran y_c6_eval find v(y) at=699.5n
if abs(y_c6_eval - 1.32) > 0.132
  let bad = bad + 1
end
meas tran y_c7_hold find v(y) at=749.5n
if abs(y_c7_hold - 1.32) > 0.132
  let bad = bad + 1
end
meas tran y_c7_eval find v(y) at=799.5n
if abs(y_c7_eval - 0) > 0.132
  let bad = bad + 1
end
meas tran y_c8_hold find v(y) at=849.5n
if abs(y_c8_hold - 0) > 0.132
  let bad = bad + 1
end
meas tran y_c8_eval find v(y) at=899.5n
if abs(y_c8_eval - 1.32) > 0.132
  let bad = bad + 1
end
meas tran y_c9_hold find v(y) at=949.5n
if abs(y_c9_hold - 1.32) > 0.132
  let bad = bad + 1
end
meas tran y_c9_eval find v(y) at=999.5n
if abs(y_c9_eval - 0) > 0.132
  let bad = bad + 1
end
meas tran y_c10_hold find v(y) at=1049.5n
if abs(y_c10_hold - 0) > 0.132
  let bad = bad + 1
end
meas tran y_c10_eval find v(y) at=1099.5n
if abs(y_c10_eval - 1.32) > 0.132
  let bad = bad + 1
end
print bad

* DROOP OF X WHILE HELD LOW IN EVALUATION
meas tran x_start find v(xdut.x) at=151n
meas tran x_end find v(xdut.x) at=199.9n
meas tran x_max_eval max v(xdut.x) from=151n to=199.9n

* DROOP OF L WHILE HELD IN THE HOLD PHASE
meas tran l1_start find v(xdut.l) at=201n
meas tran l1_end find v(xdut.l) at=249.9n
meas tran l0_start find v(xdut.l) at=401n
meas tran l0_end find v(xdut.l) at=449.9n
meas tran l0all_start find v(xdut.l) at=601n
meas tran l0all_end find v(xdut.l) at=649.9n
.endc
.end

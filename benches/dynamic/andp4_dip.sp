* ulm_andp4_x1 rise of a held 0 on L and Y at the start of evaluation
* Run by signoff sim signoff/ulm_design.toml andp4_dip --schematic, which supplies the models, corner, {vdd} and cells.

* latch pull-up returned to VDD, as without the dual of M3
.subckt andp4_latch_vdd A0 A1 A2 A3 CLK Y VDD VSS
XMP0 head CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP1 x A0 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMP2 x A1 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMP3 x A2 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMP4 x A3 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMN0 x CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN1 l x VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP5 mid x VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP6 l CLK mid VDD sg13_lv_pmos w=0.30u l=0.13u
XMP7 lb l VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMN2 lb l VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP8 Y lb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN3 Y lb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends

* the same with the X device next to L and the clocked device at VDD
.subckt andp4_latch_vdd_swapped A0 A1 A2 A3 CLK Y VDD VSS
XMP0 head CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP1 x A0 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMP2 x A1 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMP3 x A2 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMP4 x A3 head VDD sg13_lv_pmos w=0.30u l=0.13u
XMN0 x CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN1 l x VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP5 l x mid VDD sg13_lv_pmos w=0.30u l=0.13u
XMP6 mid CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP7 lb l VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMN2 lb l VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP8 Y lb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN3 Y lb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends

* SUPPLIES AND CLOCKS
VDD vdd 0 {vdd}
VHI hi 0 {vdd}
VCLK1 clk1 0 PULSE({vdd} 0 4.9375n 0.1250n 0.1250n 4.8750n 10n)
VCLK3 clk3 0 PULSE({vdd} 0 4.8125n 0.3750n 0.3750n 4.6250n 10n)
VCLK10 clk10 0 PULSE({vdd} 0 4.3750n 1.2500n 1.2500n 3.7500n 10n)

* INPUT SOURCES
* A0 low through the hold, then A0 up and A1 down early, then late falls 0.3 ns and 0.1 ns before the edge
* Every input net carries 2.3 fF for one more ulm_andp4_x1 input and the wire, and Y carries 2.75 fF for three ulm_orp8_x1 inputs and the wire.
VS0 s0 0 PWL(0 {vdd} 21.000n {vdd} 21.020n 0 34.700n 0 34.720n {vdd} 41.000n {vdd} 41.020n 0)
VS1 s1 0 PWL(0 0 21.000n 0 21.020n {vdd} 31.000n {vdd} 31.020n 0 44.900n 0 44.920n {vdd} 51.000n {vdd} 51.020n 0)

* ulm_andp4_x1, 100 ps clock edge
XD0m31 s0 a0m31 vdd 0 ulm_inv_x1
XD1m31 s1 a1m31 vdd 0 ulm_inv_x1
CA0m31 a0m31 0 2.3f
CA1m31 a1m31 0 2.3f
Xm31 a0m31 a1m31 hi hi clk1 ym31 vdd 0 ulm_andp4_x1
CYm31 ym31 0 2.75f

* ulm_andp4_x1, 300 ps clock edge
XD0m33 s0 a0m33 vdd 0 ulm_inv_x1
XD1m33 s1 a1m33 vdd 0 ulm_inv_x1
CA0m33 a0m33 0 2.3f
CA1m33 a1m33 0 2.3f
Xm33 a0m33 a1m33 hi hi clk3 ym33 vdd 0 ulm_andp4_x1
CYm33 ym33 0 2.75f

* ulm_andp4_x1, 1000 ps clock edge
XD0m310 s0 a0m310 vdd 0 ulm_inv_x1
XD1m310 s1 a1m310 vdd 0 ulm_inv_x1
CA0m310 a0m310 0 2.3f
CA1m310 a1m310 0 2.3f
Xm310 a0m310 a1m310 hi hi clk10 ym310 vdd 0 ulm_andp4_x1
CYm310 ym310 0 2.75f

* andp4_latch_vdd, 100 ps clock edge
XD0vdd1 s0 a0vdd1 vdd 0 ulm_inv_x1
XD1vdd1 s1 a1vdd1 vdd 0 ulm_inv_x1
CA0vdd1 a0vdd1 0 2.3f
CA1vdd1 a1vdd1 0 2.3f
Xvdd1 a0vdd1 a1vdd1 hi hi clk1 yvdd1 vdd 0 andp4_latch_vdd
CYvdd1 yvdd1 0 2.75f

* andp4_latch_vdd, 300 ps clock edge
XD0vdd3 s0 a0vdd3 vdd 0 ulm_inv_x1
XD1vdd3 s1 a1vdd3 vdd 0 ulm_inv_x1
CA0vdd3 a0vdd3 0 2.3f
CA1vdd3 a1vdd3 0 2.3f
Xvdd3 a0vdd3 a1vdd3 hi hi clk3 yvdd3 vdd 0 andp4_latch_vdd
CYvdd3 yvdd3 0 2.75f

* andp4_latch_vdd_swapped, 100 ps clock edge
XD0xvdd1 s0 a0xvdd1 vdd 0 ulm_inv_x1
XD1xvdd1 s1 a1xvdd1 vdd 0 ulm_inv_x1
CA0xvdd1 a0xvdd1 0 2.3f
CA1xvdd1 a1xvdd1 0 2.3f
Xxvdd1 a0xvdd1 a1xvdd1 hi hi clk1 yxvdd1 vdd 0 andp4_latch_vdd_swapped
CYxvdd1 yxvdd1 0 2.75f

* andp4_latch_vdd_swapped, 300 ps clock edge
XD0xvdd3 s0 a0xvdd3 vdd 0 ulm_inv_x1
XD1xvdd3 s1 a1xvdd3 vdd 0 ulm_inv_x1
CA0xvdd3 a0xvdd3 0 2.3f
CA1xvdd3 a1xvdd3 0 2.3f
Xxvdd3 a0xvdd3 a1xvdd3 hi hi clk3 yxvdd3 vdd 0 andp4_latch_vdd_swapped
CYxvdd3 yxvdd3 0 2.75f

.control
set num_threads=1
let vs = @vdd[dc]
let half = 0.5*vs
tran 2p 70n 0 20p

* LATE INPUT TIMING AGAINST THE CLOCK
meas tran a0_lead trig v(a0m31) val=$&half fall=1 targ v(clk1) val=$&half fall=4
meas tran a1_lead trig v(a1m31) val=$&half fall=2 targ v(clk1) val=$&half fall=5

* MAXIMUM OF L AND Y IN EACH EVALUATION
meas tran l_m31_c1 max v(xm31.l) from=14.5n to=18n
meas tran y_m31_c1 max v(ym31) from=14.5n to=18n
meas tran l_m31_c2 max v(xm31.l) from=24.5n to=28n
meas tran y_m31_c2 max v(ym31) from=24.5n to=28n
meas tran l_m31_c3 max v(xm31.l) from=34.5n to=38n
meas tran y_m31_c3 max v(ym31) from=34.5n to=38n
meas tran l_m31_c4 max v(xm31.l) from=44.5n to=48n
meas tran y_m31_c4 max v(ym31) from=44.5n to=48n
meas tran tpr_m31 trig v(clk1) val=$&half td=54n fall=1 targ v(ym31) val=$&half td=54n rise=1
meas tran l_m33_c1 max v(xm33.l) from=14.5n to=18n
meas tran y_m33_c1 max v(ym33) from=14.5n to=18n
meas tran l_m33_c2 max v(xm33.l) from=24.5n to=28n
meas tran y_m33_c2 max v(ym33) from=24.5n to=28n
meas tran l_m33_c3 max v(xm33.l) from=34.5n to=38n
meas tran y_m33_c3 max v(ym33) from=34.5n to=38n
meas tran l_m33_c4 max v(xm33.l) from=44.5n to=48n
meas tran y_m33_c4 max v(ym33) from=44.5n to=48n
meas tran tpr_m33 trig v(clk3) val=$&half td=54n fall=1 targ v(ym33) val=$&half td=54n rise=1
meas tran l_m310_c1 max v(xm310.l) from=14.5n to=18n
meas tran y_m310_c1 max v(ym310) from=14.5n to=18n
meas tran l_m310_c2 max v(xm310.l) from=24.5n to=28n
meas tran y_m310_c2 max v(ym310) from=24.5n to=28n
meas tran l_m310_c3 max v(xm310.l) from=34.5n to=38n
meas tran y_m310_c3 max v(ym310) from=34.5n to=38n
meas tran l_m310_c4 max v(xm310.l) from=44.5n to=48n
meas tran y_m310_c4 max v(ym310) from=44.5n to=48n
meas tran tpr_m310 trig v(clk10) val=$&half td=54n fall=1 targ v(ym310) val=$&half td=54n rise=1
meas tran l_vdd1_c1 max v(xvdd1.l) from=14.5n to=18n
meas tran y_vdd1_c1 max v(yvdd1) from=14.5n to=18n
meas tran l_vdd1_c2 max v(xvdd1.l) from=24.5n to=28n
meas tran y_vdd1_c2 max v(yvdd1) from=24.5n to=28n
meas tran l_vdd1_c3 max v(xvdd1.l) from=34.5n to=38n
meas tran y_vdd1_c3 max v(yvdd1) from=34.5n to=38n
meas tran l_vdd1_c4 max v(xvdd1.l) from=44.5n to=48n
meas tran y_vdd1_c4 max v(yvdd1) from=44.5n to=48n
meas tran tpr_vdd1 trig v(clk1) val=$&half td=54n fall=1 targ v(yvdd1) val=$&half td=54n rise=1
meas tran l_vdd3_c1 max v(xvdd3.l) from=14.5n to=18n
meas tran y_vdd3_c1 max v(yvdd3) from=14.5n to=18n
meas tran l_vdd3_c2 max v(xvdd3.l) from=24.5n to=28n
meas tran y_vdd3_c2 max v(yvdd3) from=24.5n to=28n
meas tran l_vdd3_c3 max v(xvdd3.l) from=34.5n to=38n
meas tran y_vdd3_c3 max v(yvdd3) from=34.5n to=38n
meas tran l_vdd3_c4 max v(xvdd3.l) from=44.5n to=48n
meas tran y_vdd3_c4 max v(yvdd3) from=44.5n to=48n
meas tran tpr_vdd3 trig v(clk3) val=$&half td=54n fall=1 targ v(yvdd3) val=$&half td=54n rise=1
meas tran l_xvdd1_c1 max v(xxvdd1.l) from=14.5n to=18n
meas tran y_xvdd1_c1 max v(yxvdd1) from=14.5n to=18n
meas tran l_xvdd1_c2 max v(xxvdd1.l) from=24.5n to=28n
meas tran y_xvdd1_c2 max v(yxvdd1) from=24.5n to=28n
meas tran l_xvdd1_c3 max v(xxvdd1.l) from=34.5n to=38n
meas tran y_xvdd1_c3 max v(yxvdd1) from=34.5n to=38n
meas tran l_xvdd1_c4 max v(xxvdd1.l) from=44.5n to=48n
meas tran y_xvdd1_c4 max v(yxvdd1) from=44.5n to=48n
meas tran tpr_xvdd1 trig v(clk1) val=$&half td=54n fall=1 targ v(yxvdd1) val=$&half td=54n rise=1
meas tran l_xvdd3_c1 max v(xxvdd3.l) from=14.5n to=18n
meas tran y_xvdd3_c1 max v(yxvdd3) from=14.5n to=18n
meas tran l_xvdd3_c2 max v(xxvdd3.l) from=24.5n to=28n
meas tran y_xvdd3_c2 max v(yxvdd3) from=24.5n to=28n
meas tran l_xvdd3_c3 max v(xxvdd3.l) from=34.5n to=38n
meas tran y_xvdd3_c3 max v(yxvdd3) from=34.5n to=38n
meas tran l_xvdd3_c4 max v(xxvdd3.l) from=44.5n to=48n
meas tran y_xvdd3_c4 max v(yxvdd3) from=44.5n to=48n
meas tran tpr_xvdd3 trig v(clk3) val=$&half td=54n fall=1 targ v(yxvdd3) val=$&half td=54n rise=1
.endc
.end

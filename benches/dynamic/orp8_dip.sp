* ulm_orp8_x1 dip on L and Y at the start of evaluation
* Run by signoff sim signoff/ulm_design.toml orp8_dip --schematic, which supplies the models, corner, {vdd} and cells.

* latch pull-down returned to VSS, as without M3
.subckt orp8_latch_vss A0 A1 A2 A3 A4 A5 A6 A7 CLK Y VDD VSS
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
XMN9 mid x VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN10 l CLK mid VSS sg13_lv_nmos w=0.30u l=0.13u
XMP2 lb l VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMN11 lb l VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP3 Y lb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN12 Y lb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends

* the same with the X device next to L and the clocked device at VSS
.subckt orp8_latch_vss_swapped A0 A1 A2 A3 A4 A5 A6 A7 CLK Y VDD VSS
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
XMN9 l x mid VSS sg13_lv_nmos w=0.30u l=0.13u
XMN10 mid CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP2 lb l VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMN11 lb l VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP3 Y lb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN12 Y lb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends

* latch pull-down to VSS through a 1 um long clocked device
.subckt orp8_latch_vss_long A0 A1 A2 A3 A4 A5 A6 A7 CLK Y VDD VSS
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
XMN9 mid x VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN10 l CLK mid VSS sg13_lv_nmos w=0.30u l=1.00u
XMP2 lb l VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMN11 lb l VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP3 Y lb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN12 Y lb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends

* SUPPLIES AND CLOCKS
VDD vdd 0 {vdd}
VLO lo 0 0
VCLK1 clk1 0 PULSE(0 {vdd} 4.9375n 0.1250n 0.1250n 4.8750n 10n)
VCLK3 clk3 0 PULSE(0 {vdd} 4.8125n 0.3750n 0.3750n 4.6250n 10n)
VCLK10 clk10 0 PULSE(0 {vdd} 4.3750n 1.2500n 1.2500n 3.7500n 10n)

* INPUT SOURCES
* A0 held through precharge, then A0 down and A1 up early, then late rises 0.3 ns and 0.1 ns before the edge
* Every input net carries 2.5 fF for two more ulm_orp8_x1 inputs and the wire, and Y carries 2.6 fF for two ulm_andp4_x1 inputs and the wire.
VS0 s0 0 PWL(0 0 21.000n 0 21.020n {vdd} 34.700n {vdd} 34.720n 0 41.000n 0 41.020n {vdd})
VS1 s1 0 PWL(0 {vdd} 21.000n {vdd} 21.020n 0 31.000n 0 31.020n {vdd} 44.900n {vdd} 44.920n 0 51.000n 0 51.020n {vdd})

* ulm_orp8_x1, 100 ps clock edge
XD0m31 s0 a0m31 vdd 0 ulm_inv_x1
XD1m31 s1 a1m31 vdd 0 ulm_inv_x1
CA0m31 a0m31 0 2.5f
CA1m31 a1m31 0 2.5f
Xm31 a0m31 a1m31 lo lo lo lo lo lo clk1 ym31 vdd 0 ulm_orp8_x1
CYm31 ym31 0 2.6f

* ulm_orp8_x1, 300 ps clock edge
XD0m33 s0 a0m33 vdd 0 ulm_inv_x1
XD1m33 s1 a1m33 vdd 0 ulm_inv_x1
CA0m33 a0m33 0 2.5f
CA1m33 a1m33 0 2.5f
Xm33 a0m33 a1m33 lo lo lo lo lo lo clk3 ym33 vdd 0 ulm_orp8_x1
CYm33 ym33 0 2.6f

* ulm_orp8_x1, 1000 ps clock edge
XD0m310 s0 a0m310 vdd 0 ulm_inv_x1
XD1m310 s1 a1m310 vdd 0 ulm_inv_x1
CA0m310 a0m310 0 2.5f
CA1m310 a1m310 0 2.5f
Xm310 a0m310 a1m310 lo lo lo lo lo lo clk10 ym310 vdd 0 ulm_orp8_x1
CYm310 ym310 0 2.6f

* orp8_latch_vss, 100 ps clock edge
XD0vss1 s0 a0vss1 vdd 0 ulm_inv_x1
XD1vss1 s1 a1vss1 vdd 0 ulm_inv_x1
CA0vss1 a0vss1 0 2.5f
CA1vss1 a1vss1 0 2.5f
Xvss1 a0vss1 a1vss1 lo lo lo lo lo lo clk1 yvss1 vdd 0 orp8_latch_vss
CYvss1 yvss1 0 2.6f

* orp8_latch_vss, 300 ps clock edge
XD0vss3 s0 a0vss3 vdd 0 ulm_inv_x1
XD1vss3 s1 a1vss3 vdd 0 ulm_inv_x1
CA0vss3 a0vss3 0 2.5f
CA1vss3 a1vss3 0 2.5f
Xvss3 a0vss3 a1vss3 lo lo lo lo lo lo clk3 yvss3 vdd 0 orp8_latch_vss
CYvss3 yvss3 0 2.6f

* orp8_latch_vss_swapped, 100 ps clock edge
XD0xvss1 s0 a0xvss1 vdd 0 ulm_inv_x1
XD1xvss1 s1 a1xvss1 vdd 0 ulm_inv_x1
CA0xvss1 a0xvss1 0 2.5f
CA1xvss1 a1xvss1 0 2.5f
Xxvss1 a0xvss1 a1xvss1 lo lo lo lo lo lo clk1 yxvss1 vdd 0 orp8_latch_vss_swapped
CYxvss1 yxvss1 0 2.6f

* orp8_latch_vss_swapped, 300 ps clock edge
XD0xvss3 s0 a0xvss3 vdd 0 ulm_inv_x1
XD1xvss3 s1 a1xvss3 vdd 0 ulm_inv_x1
CA0xvss3 a0xvss3 0 2.5f
CA1xvss3 a1xvss3 0 2.5f
Xxvss3 a0xvss3 a1xvss3 lo lo lo lo lo lo clk3 yxvss3 vdd 0 orp8_latch_vss_swapped
CYxvss3 yxvss3 0 2.6f

* orp8_latch_vss_long, 100 ps clock edge
XD0long1 s0 a0long1 vdd 0 ulm_inv_x1
XD1long1 s1 a1long1 vdd 0 ulm_inv_x1
CA0long1 a0long1 0 2.5f
CA1long1 a1long1 0 2.5f
Xlong1 a0long1 a1long1 lo lo lo lo lo lo clk1 ylong1 vdd 0 orp8_latch_vss_long
CYlong1 ylong1 0 2.6f

* orp8_latch_vss_long, 300 ps clock edge
XD0long3 s0 a0long3 vdd 0 ulm_inv_x1
XD1long3 s1 a1long3 vdd 0 ulm_inv_x1
CA0long3 a0long3 0 2.5f
CA1long3 a1long3 0 2.5f
Xlong3 a0long3 a1long3 lo lo lo lo lo lo clk3 ylong3 vdd 0 orp8_latch_vss_long
CYlong3 ylong3 0 2.6f

.control
set num_threads=1
let vs = @vdd[dc]
let half = 0.5*vs
tran 2p 70n 0 20p

* LATE INPUT TIMING AGAINST THE CLOCK
meas tran a0_lead trig v(a0m31) val=$&half rise=1 targ v(clk1) val=$&half rise=4
meas tran a1_lead trig v(a1m31) val=$&half rise=2 targ v(clk1) val=$&half rise=5

* MINIMUM OF L AND Y IN EACH EVALUATION
meas tran l_m31_c1 min v(xm31.l) from=14.5n to=18n
meas tran y_m31_c1 min v(ym31) from=14.5n to=18n
meas tran l_m31_c2 min v(xm31.l) from=24.5n to=28n
meas tran y_m31_c2 min v(ym31) from=24.5n to=28n
meas tran l_m31_c3 min v(xm31.l) from=34.5n to=38n
meas tran y_m31_c3 min v(ym31) from=34.5n to=38n
meas tran l_m31_c4 min v(xm31.l) from=44.5n to=48n
meas tran y_m31_c4 min v(ym31) from=44.5n to=48n
meas tran tpf_m31 trig v(clk1) val=$&half td=54n rise=1 targ v(ym31) val=$&half td=54n fall=1
meas tran l_m33_c1 min v(xm33.l) from=14.5n to=18n
meas tran y_m33_c1 min v(ym33) from=14.5n to=18n
meas tran l_m33_c2 min v(xm33.l) from=24.5n to=28n
meas tran y_m33_c2 min v(ym33) from=24.5n to=28n
meas tran l_m33_c3 min v(xm33.l) from=34.5n to=38n
meas tran y_m33_c3 min v(ym33) from=34.5n to=38n
meas tran l_m33_c4 min v(xm33.l) from=44.5n to=48n
meas tran y_m33_c4 min v(ym33) from=44.5n to=48n
meas tran tpf_m33 trig v(clk3) val=$&half td=54n rise=1 targ v(ym33) val=$&half td=54n fall=1
meas tran l_m310_c1 min v(xm310.l) from=14.5n to=18n
meas tran y_m310_c1 min v(ym310) from=14.5n to=18n
meas tran l_m310_c2 min v(xm310.l) from=24.5n to=28n
meas tran y_m310_c2 min v(ym310) from=24.5n to=28n
meas tran l_m310_c3 min v(xm310.l) from=34.5n to=38n
meas tran y_m310_c3 min v(ym310) from=34.5n to=38n
meas tran l_m310_c4 min v(xm310.l) from=44.5n to=48n
meas tran y_m310_c4 min v(ym310) from=44.5n to=48n
meas tran tpf_m310 trig v(clk10) val=$&half td=54n rise=1 targ v(ym310) val=$&half td=54n fall=1
meas tran l_vss1_c1 min v(xvss1.l) from=14.5n to=18n
meas tran y_vss1_c1 min v(yvss1) from=14.5n to=18n
meas tran l_vss1_c2 min v(xvss1.l) from=24.5n to=28n
meas tran y_vss1_c2 min v(yvss1) from=24.5n to=28n
meas tran l_vss1_c3 min v(xvss1.l) from=34.5n to=38n
meas tran y_vss1_c3 min v(yvss1) from=34.5n to=38n
meas tran l_vss1_c4 min v(xvss1.l) from=44.5n to=48n
meas tran y_vss1_c4 min v(yvss1) from=44.5n to=48n
meas tran tpf_vss1 trig v(clk1) val=$&half td=54n rise=1 targ v(yvss1) val=$&half td=54n fall=1
meas tran l_vss3_c1 min v(xvss3.l) from=14.5n to=18n
meas tran y_vss3_c1 min v(yvss3) from=14.5n to=18n
meas tran l_vss3_c2 min v(xvss3.l) from=24.5n to=28n
meas tran y_vss3_c2 min v(yvss3) from=24.5n to=28n
meas tran l_vss3_c3 min v(xvss3.l) from=34.5n to=38n
meas tran y_vss3_c3 min v(yvss3) from=34.5n to=38n
meas tran l_vss3_c4 min v(xvss3.l) from=44.5n to=48n
meas tran y_vss3_c4 min v(yvss3) from=44.5n to=48n
meas tran tpf_vss3 trig v(clk3) val=$&half td=54n rise=1 targ v(yvss3) val=$&half td=54n fall=1
meas tran l_xvss1_c1 min v(xxvss1.l) from=14.5n to=18n
meas tran y_xvss1_c1 min v(yxvss1) from=14.5n to=18n
meas tran l_xvss1_c2 min v(xxvss1.l) from=24.5n to=28n
meas tran y_xvss1_c2 min v(yxvss1) from=24.5n to=28n
meas tran l_xvss1_c3 min v(xxvss1.l) from=34.5n to=38n
meas tran y_xvss1_c3 min v(yxvss1) from=34.5n to=38n
meas tran l_xvss1_c4 min v(xxvss1.l) from=44.5n to=48n
meas tran y_xvss1_c4 min v(yxvss1) from=44.5n to=48n
meas tran tpf_xvss1 trig v(clk1) val=$&half td=54n rise=1 targ v(yxvss1) val=$&half td=54n fall=1
meas tran l_xvss3_c1 min v(xxvss3.l) from=14.5n to=18n
meas tran y_xvss3_c1 min v(yxvss3) from=14.5n to=18n
meas tran l_xvss3_c2 min v(xxvss3.l) from=24.5n to=28n
meas tran y_xvss3_c2 min v(yxvss3) from=24.5n to=28n
meas tran l_xvss3_c3 min v(xxvss3.l) from=34.5n to=38n
meas tran y_xvss3_c3 min v(yxvss3) from=34.5n to=38n
meas tran l_xvss3_c4 min v(xxvss3.l) from=44.5n to=48n
meas tran y_xvss3_c4 min v(yxvss3) from=44.5n to=48n
meas tran tpf_xvss3 trig v(clk3) val=$&half td=54n rise=1 targ v(yxvss3) val=$&half td=54n fall=1
meas tran l_long1_c1 min v(xlong1.l) from=14.5n to=18n
meas tran y_long1_c1 min v(ylong1) from=14.5n to=18n
meas tran l_long1_c2 min v(xlong1.l) from=24.5n to=28n
meas tran y_long1_c2 min v(ylong1) from=24.5n to=28n
meas tran l_long1_c3 min v(xlong1.l) from=34.5n to=38n
meas tran y_long1_c3 min v(ylong1) from=34.5n to=38n
meas tran l_long1_c4 min v(xlong1.l) from=44.5n to=48n
meas tran y_long1_c4 min v(ylong1) from=44.5n to=48n
meas tran tpf_long1 trig v(clk1) val=$&half td=54n rise=1 targ v(ylong1) val=$&half td=54n fall=1
meas tran l_long3_c1 min v(xlong3.l) from=14.5n to=18n
meas tran y_long3_c1 min v(ylong3) from=14.5n to=18n
meas tran l_long3_c2 min v(xlong3.l) from=24.5n to=28n
meas tran y_long3_c2 min v(ylong3) from=24.5n to=28n
meas tran l_long3_c3 min v(xlong3.l) from=34.5n to=38n
meas tran y_long3_c3 min v(ylong3) from=34.5n to=38n
meas tran l_long3_c4 min v(xlong3.l) from=44.5n to=48n
meas tran y_long3_c4 min v(ylong3) from=44.5n to=48n
meas tran tpf_long3 trig v(clk3) val=$&half td=54n rise=1 targ v(ylong3) val=$&half td=54n fall=1
.endc
.end

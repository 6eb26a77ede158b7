.SUBCKT ulm_orp8_x1 A0 A1 A2 A3 A4 A5 A6 A7 CLK Y VDD VSS
*.PININFO A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I CLK:I Y:O VDD:B VSS:B
MP0 x CLK VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN0 x A0 foot VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 x A1 foot VSS sg13_lv_nmos W=0.30u L=0.13u
MN2 x A2 foot VSS sg13_lv_nmos W=0.30u L=0.13u
MN3 x A3 foot VSS sg13_lv_nmos W=0.30u L=0.13u
MN4 x A4 foot VSS sg13_lv_nmos W=0.30u L=0.13u
MN5 x A5 foot VSS sg13_lv_nmos W=0.30u L=0.13u
MN6 x A6 foot VSS sg13_lv_nmos W=0.30u L=0.13u
MN7 x A7 foot VSS sg13_lv_nmos W=0.30u L=0.13u
MN8 foot CLK VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP1 l x VDD VDD sg13_lv_pmos W=0.30u L=0.13u
* MN9 returns the latch pull-down to foot, not VSS, so l cannot fall while x is still discharging (M3)
MN9 mid x foot VSS sg13_lv_nmos W=0.30u L=0.13u
MN10 l CLK mid VSS sg13_lv_nmos W=0.30u L=0.13u
MP2 lb l VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN11 lb l VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP3 Y lb VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN12 Y lb VSS VSS sg13_lv_nmos W=0.30u L=0.13u
.ENDS

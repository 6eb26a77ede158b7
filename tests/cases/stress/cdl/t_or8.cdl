.SUBCKT t_or8 A0 A1 A2 A3 A4 A5 A6 A7 CLK Y VDD VSS
*.PININFO A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I CLK:I Y:O VDD:B VSS:B
MPC x CLK VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MN0 x A0 f VSS sg13_lv_nmos W=0.52u L=0.13u
MN1 x A1 f VSS sg13_lv_nmos W=0.52u L=0.13u
MN2 x A2 f VSS sg13_lv_nmos W=0.52u L=0.13u
MN3 x A3 f VSS sg13_lv_nmos W=0.52u L=0.13u
MN4 x A4 f VSS sg13_lv_nmos W=0.52u L=0.13u
MN5 x A5 f VSS sg13_lv_nmos W=0.52u L=0.13u
MN6 x A6 f VSS sg13_lv_nmos W=0.52u L=0.13u
MN7 x A7 f VSS sg13_lv_nmos W=0.52u L=0.13u
MNF f CLK VSS VSS sg13_lv_nmos W=2.40u L=0.13u
MPL Y x VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MNL Y CLK m VSS sg13_lv_nmos W=0.84u L=0.13u
MNM m x VSS VSS sg13_lv_nmos W=0.84u L=0.13u
.ENDS

.SUBCKT t_buf_x8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos W=2.24u L=0.13u
MN1 X n1 VSS VSS sg13_lv_nmos W=5.92u L=0.13u
MP1 X n1 VDD VDD sg13_lv_pmos W=9.00u L=0.13u
.ENDS

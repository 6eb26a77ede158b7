.SUBCKT nor2_one_track A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.52u L=0.13u
MN1 Y B VSS VSS sg13_lv_nmos W=0.52u L=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos W=1.30u L=0.13u
MP1 Y B n1 VDD sg13_lv_pmos W=1.30u L=0.13u
.ENDS

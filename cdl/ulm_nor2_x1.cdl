.SUBCKT ulm_nor2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 Y B VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos W=0.88u L=0.13u
MP1 Y B n1 VDD sg13_lv_pmos W=0.88u L=0.13u
.ENDS

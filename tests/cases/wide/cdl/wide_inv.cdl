.SUBCKT wide_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=2.00u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=3.40u L=0.13u
.ENDS

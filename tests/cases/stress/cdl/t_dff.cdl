.SUBCKT t_dff D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MP1 n1 D VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MP2 x1 CLK n1 VDD sg13_lv_pmos W=0.84u L=0.13u
MN1 x1 D VSS VSS sg13_lv_nmos W=0.42u L=0.13u
MP3 x2 CLK VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MN2 x2 x1 n2 VSS sg13_lv_nmos W=0.84u L=0.13u
MN3 n2 CLK VSS VSS sg13_lv_nmos W=0.84u L=0.13u
MP4 qb x2 VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MN4 qb CLK n3 VSS sg13_lv_nmos W=0.84u L=0.13u
MN5 n3 x2 VSS VSS sg13_lv_nmos W=0.84u L=0.13u
MP5 Q qb VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MN6 Q qb VSS VSS sg13_lv_nmos W=0.52u L=0.13u
.ENDS

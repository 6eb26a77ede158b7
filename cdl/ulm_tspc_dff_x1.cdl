.SUBCKT ulm_tspc_dff_x1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MP0 head D VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MP1 x1 CLK head VDD sg13_lv_pmos W=0.30u L=0.13u
MN0 x1 D VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP2 x2 CLK VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN1 x2 x1 foot VSS sg13_lv_nmos W=0.30u L=0.13u
MN2 foot CLK VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP3 qb x2 VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN3 qb CLK mid VSS sg13_lv_nmos W=0.30u L=0.13u
MN4 mid x2 VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP4 Q qb VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN5 Q qb VSS VSS sg13_lv_nmos W=0.30u L=0.13u
.ENDS

.SUBCKT ulm_latbit_x1 D WE RE RBL VDD VSS
*.PININFO D:I WE:I RE:I RBL:O VDD:B VSS:B
MP0 web WE VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN0 web WE VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 q WE D VSS sg13_lv_nmos W=0.30u L=0.13u
MP1 q web D VDD sg13_lv_pmos W=0.30u L=0.13u
MP2 qb q VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN2 qb q VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP3 fp qb VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MP4 q WE fp VDD sg13_lv_pmos W=0.30u L=0.13u
MN4 q web fn VSS sg13_lv_nmos W=0.30u L=0.13u
MN3 fn qb VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP5 reb RE VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN5 reb RE VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP6 dp qb VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MP7 RBL reb dp VDD sg13_lv_pmos W=0.30u L=0.13u
MN7 RBL RE dn VSS sg13_lv_nmos W=0.30u L=0.13u
MN6 dn qb VSS VSS sg13_lv_nmos W=0.30u L=0.13u
.ENDS

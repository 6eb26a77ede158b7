.SUBCKT t_latbit D WE RE RBL VDD VSS
*.PININFO D:I WE:I RE:I RBL:O VDD:B VSS:B
MPW web WE VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MNW web WE VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MNT s WE D VSS sg13_lv_nmos W=0.30u L=0.13u
MPT s web D VDD sg13_lv_pmos W=0.42u L=0.13u
MPS sb s VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MNS sb s VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPF1 f1 sb VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MPF2 s WE f1 VDD sg13_lv_pmos W=0.42u L=0.13u
MNF2 s web f2 VSS sg13_lv_nmos W=0.30u L=0.13u
MNF1 f2 sb VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPR reb RE VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MNR reb RE VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPD1 d1 sb VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MPD2 RBL reb d1 VDD sg13_lv_pmos W=0.84u L=0.13u
MND2 RBL RE d2 VSS sg13_lv_nmos W=0.60u L=0.13u
MND1 d2 sb VSS VSS sg13_lv_nmos W=0.60u L=0.13u
.ENDS

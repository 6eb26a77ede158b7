.SUBCKT t_cambit D WE SL SLN ML VDD VSS
*.PININFO D:I WE:I SL:I SLN:I ML:O VDD:B VSS:B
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
MNM1 ML SL m1 VSS sg13_lv_nmos W=0.30u L=0.13u
MNM2 m1 sb VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MNM3 ML SLN m2 VSS sg13_lv_nmos W=0.30u L=0.13u
MNM4 m2 s VSS VSS sg13_lv_nmos W=0.30u L=0.13u
.ENDS

.SUBCKT t_dffr D CLK R Q VDD VSS
*.PININFO D:I CLK:I R:I Q:O VDD:B VSS:B
MPC1 cn CLK VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MNC1 cn CLK VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPC2 cp cn VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MNC2 cp cn VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MNT1 m cn D VSS sg13_lv_nmos W=0.30u L=0.13u
MPT1 m cp D VDD sg13_lv_pmos W=0.42u L=0.13u
MPM1 m1 m VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MPM2 mb R m1 VDD sg13_lv_pmos W=0.84u L=0.13u
MNM1 mb m VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MNM2 mb R VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPF1 f1 mb VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MPF2 m cn f1 VDD sg13_lv_pmos W=0.42u L=0.13u
MNF2 m cp f2 VSS sg13_lv_nmos W=0.30u L=0.13u
MNF1 f2 mb VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MNT2 s cp mb VSS sg13_lv_nmos W=0.30u L=0.13u
MPT2 s cn mb VDD sg13_lv_pmos W=0.42u L=0.13u
MPS1 s1 s VDD VDD sg13_lv_pmos W=0.84u L=0.13u
MPS2 sb R s1 VDD sg13_lv_pmos W=0.84u L=0.13u
MNS1 sb s VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MNS2 sb R VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPG1 g1 sb VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MPG2 s cp g1 VDD sg13_lv_pmos W=0.42u L=0.13u
MNG2 s cn g2 VSS sg13_lv_nmos W=0.30u L=0.13u
MNG1 g2 sb VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPQ Q s VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MNQ Q s VSS VSS sg13_lv_nmos W=0.30u L=0.13u
.ENDS

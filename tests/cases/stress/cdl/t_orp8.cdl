.SUBCKT t_orp8 A0 A1 A2 A3 A4 A5 A6 A7 CLK Y VDD VSS
*.PININFO A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I CLK:I Y:O VDD:B VSS:B
MPC x CLK VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MN0 x A0 f VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 x A1 f VSS sg13_lv_nmos W=0.30u L=0.13u
MN2 x A2 f VSS sg13_lv_nmos W=0.30u L=0.13u
MN3 x A3 f VSS sg13_lv_nmos W=0.30u L=0.13u
MN4 x A4 f VSS sg13_lv_nmos W=0.30u L=0.13u
MN5 x A5 f VSS sg13_lv_nmos W=0.30u L=0.13u
MN6 x A6 f VSS sg13_lv_nmos W=0.30u L=0.13u
MN7 x A7 f VSS sg13_lv_nmos W=0.30u L=0.13u
MNF f CLK VSS VSS sg13_lv_nmos W=1.20u L=0.13u
MPL l x VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MNL l x m VSS sg13_lv_nmos W=0.42u L=0.13u
MNK m CLK d VSS sg13_lv_nmos W=0.42u L=0.13u
MN3D d CLK VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPI lb l VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MNI lb l VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPO Y lb VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MNO Y lb VSS VSS sg13_lv_nmos W=0.42u L=0.13u
.ENDS

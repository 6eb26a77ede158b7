.SUBCKT t_keeper EN PREN MATCH VDD VSS
*.PININFO EN:I PREN:I MATCH:O VDD:B VSS:B
MPP ml PREN VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MPK ml mb VDD VDD sg13_lv_pmos W=0.30u L=1.00u
MNE ml EN VSS VSS sg13_lv_nmos W=0.30u L=0.50u
MPI mb ml VDD VDD sg13_lv_pmos W=0.42u L=0.15u
MNI mb ml VSS VSS sg13_lv_nmos W=0.30u L=0.15u
MPO MATCH mb VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MNO MATCH mb VSS VSS sg13_lv_nmos W=0.30u L=0.13u
.ENDS

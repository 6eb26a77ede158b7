.SUBCKT ulm_andp4_x1 A0 A1 A2 A3 CLK Y VDD VSS
*.PININFO A0:I A1:I A2:I A3:I CLK:I Y:O VDD:B VSS:B
MP0 head CLK VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MP1 x A0 head VDD sg13_lv_pmos W=0.30u L=0.13u
MP2 x A1 head VDD sg13_lv_pmos W=0.30u L=0.13u
MP3 x A2 head VDD sg13_lv_pmos W=0.30u L=0.13u
MP4 x A3 head VDD sg13_lv_pmos W=0.30u L=0.13u
MN0 x CLK VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN1 l x VSS VSS sg13_lv_nmos W=0.30u L=0.13u
* MP5 returns the latch pull-up to head, not VDD, so a held 0 on l cannot rise while x is still charging (dual of M3)
MP5 mid x head VDD sg13_lv_pmos W=0.30u L=0.13u
MP6 l CLK mid VDD sg13_lv_pmos W=0.30u L=0.13u
MP7 lb l VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN2 lb l VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP8 Y lb VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN3 Y lb VSS VSS sg13_lv_nmos W=0.30u L=0.13u
.ENDS

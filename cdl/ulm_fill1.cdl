.SUBCKT ulm_fill1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

.SUBCKT ulm_fill4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

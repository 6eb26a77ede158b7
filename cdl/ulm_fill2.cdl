.SUBCKT ulm_fill2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

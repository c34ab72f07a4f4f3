* ectile_tap: ptap1 under VSS, rails and VBN pass through
.SUBCKT ectile_tap VBN VDD VSS
*.PININFO VBN:B VDD:B VSS:B
.ENDS

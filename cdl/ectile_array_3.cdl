* ectile_array_3: abutment array at the fixed pitch, tap, bias, two X1, tap, X1
* and tap.
* VBN is one net across every cell; the cells' own subcircuits come from cdl/.
.SUBCKT ectile_array_3 A_1 A_N_1 Y_1 Y_N_1 A_2 A_N_2 Y_2 Y_N_2 A_3 A_N_3 Y_3 Y_N_3
+ IREF VBN VDD VSS
*.PININFO A_1:I A_N_1:I Y_1:O Y_N_1:O A_2:I A_N_2:I Y_2:O Y_N_2:O
*.PININFO A_3:I A_N_3:I Y_3:O Y_N_3:O IREF:I VBN:B VDD:B VSS:B
XTAP1 VBN VDD VSS ectile_tap
XBIAS IREF VBN VDD VSS ectile_bias
XBUF1 A_1 A_N_1 Y_1 Y_N_1 VBN VDD VSS ectile_cmlbuf_1
XBUF2 A_2 A_N_2 Y_2 Y_N_2 VBN VDD VSS ectile_cmlbuf_1
XTAP2 VBN VDD VSS ectile_tap
XBUF3 A_3 A_N_3 Y_3 Y_N_3 VBN VDD VSS ectile_cmlbuf_1
XTAP3 VBN VDD VSS ectile_tap
.ENDS

* own bias case
* .subckt ectile_bias IREF VBN VDD VSS
.subckt ectile_bias_open IREF VBN REF REP REPG VDD VSS
.SUBCKT ectile_bias IREF VBN VDD VSS
XMD IREF IREF VSS VSS sg13_lv_nmos w={x1_tail_w} l={x1_tail_l} ng=1
.ENDS

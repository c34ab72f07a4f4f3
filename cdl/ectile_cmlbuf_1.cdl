* ectile_cmlbuf_1: CML buffer X1, Y = A, Y_N = A_N
.SUBCKT ectile_cmlbuf_1 A A_N Y Y_N VBN VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O VBN:I VDD:B VSS:B
* loads, two rppd in series each
XRN1 VDD LN VSS rppd w=0.5u l=1.79u
XRN2 LN Y_N VSS rppd w=0.5u l=1.79u
XRP1 VDD LP VSS rppd w=0.5u l=1.79u
XRP2 LP Y VSS rppd w=0.5u l=1.79u
* pair
XMA Y_N A TAIL VSS sg13_lv_nmos w=2.36u l=0.13u ng=2
XMAN Y A_N TAIL VSS sg13_lv_nmos w=2.36u l=0.13u ng=2
* tail
XMT TAIL VBN VSS VSS sg13_lv_nmos w=20u l=0.3u ng=8
.ENDS

* Release 1 copy: git show 9faf8a1:cdl/ectile_cmlbuf_1.cdl, unchanged below this line.
* ectile_cmlbuf_1: CML buffer X1, Y = A, Y_N = A_N
.SUBCKT ectile_cmlbuf_1 A A_N Y Y_N VBN VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O VBN:I VDD:B VSS:B
* loads
XRN VDD Y_N VSS rppd w=0.5u l=3.37u
XRP VDD Y VSS rppd w=0.5u l=3.37u
* pair
XMA Y_N A TAIL VSS sg13_lv_nmos w=2.86u l=0.13u ng=2
XMAN Y A_N TAIL VSS sg13_lv_nmos w=2.86u l=0.13u ng=2
* tail
XMT TAIL VBN VSS VSS sg13_lv_nmos w=40.5u l=0.3u ng=10
.ENDS

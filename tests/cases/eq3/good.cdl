* Test input for tests/eq3.test, in the form of cdl/cmlbuf.tcl's output.
.SUBCKT ectile_cmlbuf_1 A A_N Y Y_N VBN VDD VSS
XRN1 VDD LN VSS rppd w=0.50u l=1.79u
XMA Y_N A TAIL VSS sg13_lv_nmos w=2.36u l=0.13u ng=2
XMAN Y A_N TAIL VSS sg13_lv_nmos w=2.36u l=0.13u ng=2
XMT TAIL VBN VSS VSS sg13_lv_nmos w=20u l=0.3u ng=8
.ENDS

* Pair fingers of the buffer family, one side, as .param lines. Generated
* by study/eq3.tcl from cdl/ectile_cmlbuf_N.cdl; refresh with
* make study/eq3.spi, never edit by hand.
.param eq3_ng_1=2
.param eq3_wf_1=1.18u
.param eq3_l_1=0.13u
.param eq3_ng_2=7
.param eq3_wf_2=0.68u
.param eq3_l_2=0.13u
.param eq3_ng_4=17
.param eq3_wf_4=0.56u
.param eq3_l_4=0.13u
.param eq3_ng_8=23
.param eq3_wf_8=0.82u
.param eq3_l_8=0.13u

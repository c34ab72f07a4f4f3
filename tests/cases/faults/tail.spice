* tail of four fingers, drains either way round, with a pair and loads
.subckt ectile_cmlbuf_1 A A_N Y Y_N VBN VDD VSS
X0 VSS VBN a_10_20# sub sg13_lv_nmos ad=0.48p pd=2.91u as=0.48p ps=2.91u w=2.53u l=0.3u
X1 a_10_20# VBN VSS sub sg13_lv_nmos ad=0.48p pd=2.91u as=0.48p ps=2.91u w=2.53u l=0.3u
X2 VSS VBN a_10_20# sub sg13_lv_nmos ad=0.48p pd=2.91u as=0.48p ps=2.91u w=2.53u l=0.3u
X3 a_10_20# VBN VSS sub sg13_lv_nmos ad=0.48p pd=2.91u as=0.48p ps=2.91u w=2.53u l=0.3u
X4 Y_N A a_10_20# sub sg13_lv_nmos ad=0.1p pd=0.94u as=0.1p ps=0.94u w=1.18u l=0.13u
X5 Y A_N a_10_20# sub sg13_lv_nmos ad=0.1p pd=0.94u as=0.1p ps=0.94u w=1.18u l=0.13u
X6 a_30_40# VDD sub rppd l=1.76u w=0.5u
X7 a_30_40# Y_N sub rppd l=1.76u w=0.5u
.ends

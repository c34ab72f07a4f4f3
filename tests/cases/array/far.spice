* two VSS pieces on the farthest X1 (xbuf3), one on its neighbour
.subckt ectile_array_3 A_3 VBN VDD VSS
X0 xbuf3_tail__a_8166_221t0 VBN__label0xt1 VSS__label2xt7 VSS__label2xt8 sg13_lv_nmos ad=0.85p w=2.5u l=0.3u
X1 xbuf2_tail__a_6534_221t0 VBN__label0xt2 VSS__label2xt9 VSS__label2xt9 sg13_lv_nmos ad=0.85p w=2.5u l=0.3u
Rw0 VSS VSS__label2xt7 0.5
.ends ectile_array_3

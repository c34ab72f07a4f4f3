* Chain of eight X1 and a ninth as the eighth's load, from the CDL and the
* params in scope (the wrapper's release).  An ideal source at the stated
* swing drives the first; every output node carries cw of wiring.  Cell 2
* has a supply of its own for its energy.
vdd vdd 0 {vdd}
vcell2 vdd_2 0 {vdd}
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias
ba a0 0 v = {vdd - x1_swing / 2} + {x1_swing / 2} * v(bit)
ban an0 0 v = {vdd - x1_swing / 2} - {x1_swing / 2} * v(bit)
x1 a0 an0 a1 an1 vbn vdd 0 ectile_cmlbuf_1
x2 a1 an1 a2 an2 vbn vdd_2 0 ectile_cmlbuf_1
x3 a2 an2 a3 an3 vbn vdd 0 ectile_cmlbuf_1
x4 a3 an3 a4 an4 vbn vdd 0 ectile_cmlbuf_1
x5 a4 an4 a5 an5 vbn vdd 0 ectile_cmlbuf_1
x6 a5 an5 a6 an6 vbn vdd 0 ectile_cmlbuf_1
x7 a6 an6 a7 an7 vbn vdd 0 ectile_cmlbuf_1
x8 a7 an7 a8 an8 vbn vdd 0 ectile_cmlbuf_1
x9 a8 an8 a9 an9 vbn vdd 0 ectile_cmlbuf_1
* WIRING
c1 a1 0 {cw}
cn1 an1 0 {cw}
c2 a2 0 {cw}
cn2 an2 0 {cw}
c3 a3 0 {cw}
cn3 an3 0 {cw}
c4 a4 0 {cw}
cn4 an4 0 {cw}
c5 a5 0 {cw}
cn5 an5 0 {cw}
c6 a6 0 {cw}
cn6 an6 0 {cw}
c7 a7 0 {cw}
cn7 an7 0 {cw}
c8 a8 0 {cw}
cn8 an8 0 {cw}
c9 a9 0 {cw}
cn9 an9 0 {cw}

* RF model at each drive's pair fingers (w1) and at two (w2) and four (w4)
* times the finger width; gate, source and body at 0
x1w1 vd 0 0 0 sg13_lv_nmos w={eq3_ng_1*eq3_wf_1} l={eq3_l_1} ng={eq3_ng_1} rfmode=1
x1w2 vd 0 0 0 sg13_lv_nmos w={2*eq3_ng_1*eq3_wf_1} l={eq3_l_1} ng={eq3_ng_1} rfmode=1
x1w4 vd 0 0 0 sg13_lv_nmos w={4*eq3_ng_1*eq3_wf_1} l={eq3_l_1} ng={eq3_ng_1} rfmode=1
x2w1 vd 0 0 0 sg13_lv_nmos w={eq3_ng_2*eq3_wf_2} l={eq3_l_2} ng={eq3_ng_2} rfmode=1
x2w2 vd 0 0 0 sg13_lv_nmos w={2*eq3_ng_2*eq3_wf_2} l={eq3_l_2} ng={eq3_ng_2} rfmode=1
x2w4 vd 0 0 0 sg13_lv_nmos w={4*eq3_ng_2*eq3_wf_2} l={eq3_l_2} ng={eq3_ng_2} rfmode=1
x4w1 vd 0 0 0 sg13_lv_nmos w={eq3_ng_4*eq3_wf_4} l={eq3_l_4} ng={eq3_ng_4} rfmode=1
x4w2 vd 0 0 0 sg13_lv_nmos w={2*eq3_ng_4*eq3_wf_4} l={eq3_l_4} ng={eq3_ng_4} rfmode=1
x4w4 vd 0 0 0 sg13_lv_nmos w={4*eq3_ng_4*eq3_wf_4} l={eq3_l_4} ng={eq3_ng_4} rfmode=1
x8w1 vd 0 0 0 sg13_lv_nmos w={eq3_ng_8*eq3_wf_8} l={eq3_l_8} ng={eq3_ng_8} rfmode=1
x8w2 vd 0 0 0 sg13_lv_nmos w={2*eq3_ng_8*eq3_wf_8} l={eq3_l_8} ng={eq3_ng_8} rfmode=1
x8w4 vd 0 0 0 sg13_lv_nmos w={4*eq3_ng_8*eq3_wf_8} l={eq3_l_8} ng={eq3_ng_8} rfmode=1

x1 chain steering at ss, schematic netlist (review case 1)
* Cells from cdl/ectile_cmlbuf_1.cdl and cdl/ectile_bias.cdl; drive from the params.
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 125
.include ../sizing/x1_params.spi
.param vdd=1.08
.include ../cdl/ectile_cmlbuf_1.cdl
.include ../cdl/ectile_bias.cdl

vdd vdd 0 {vdd}
va a0 0 {vdd}
van an0 0 {vdd - x1_swing}
iref vdd iref {x1_iref}
xbias iref vbn vdd 0 ectile_bias
x1 a0 an0 a1 an1 vbn vdd 0 ectile_cmlbuf_1
x2 a1 an1 a2 an2 vbn vdd 0 ectile_cmlbuf_1
x3 a2 an2 a3 an3 vbn vdd 0 ectile_cmlbuf_1
x4 a3 an3 a4 an4 vbn vdd 0 ectile_cmlbuf_1
x5 a4 an4 a5 an5 vbn vdd 0 ectile_cmlbuf_1
x6 a5 an5 a6 an6 vbn vdd 0 ectile_cmlbuf_1
x7 a6 an6 a7 an7 vbn vdd 0 ectile_cmlbuf_1
.control
set num_threads=1
op
foreach k 1 2 3 4 5 6 7
  let hi = vdd - v(a$k)
  let lo = vdd - v(an$k)
  let s = 100 * lo / (lo + hi)
  let sw = v(a$k) - v(an$k)
  echo "stage$k steer_pct = $&s swing_v = $&sw"
end
.endc
.end

x1 chain steering at ss, schematic netlist (review case 1)
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 125
.include ../../../cdl/ectile_cmlbuf_1.cdl
.param vdd=1.08 swing=0.3
vdd vdd 0 {vdd}
va a0 0 {vdd}
van an0 0 {vdd-swing}
iref vdd vbn 100u
xbias vbn vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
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

stack budget of the X1 column
* VGS of the ON device at density J, plus VDSAT of the tail, plus the VSS
* drop budget (5 mV, doc/template.md) and a 50 mV margin, against VDD.
.include ../sizing/x1_params.spi

* CORNERS
* A .lib section read inside a subckt stays local to it, so both corners
* sit in one circuit and the control section reads each at its temperature.
.subckt tt jset
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include stack.cir
.ends
.subckt ss jset
.param vdd=1.08
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include stack.cir
.ends

vj jset 0 45
* X1 density J_op in uA/um, for the control section
vjop jop 0 {x1_it/x1_pair_w}
xtt jset tt
xss jset ss

.control
set num_threads=1
set corners = ( tt ss )
set temps = ( 25 125 )
let budget = 0.005 + 0.050
let k = 1
while k <= 2
  set c = $corners[$&k]
  option temp=$temps[$&k]
  op
  let jop = v(jop)
  let tail_vds = v(x{$c}.tail)
  let tail_vdsat = @n.x{$c}.n.xtaild.nsg13_lv_nmos[vdss]
  let tail_ua = @n.x{$c}.n.xtail.nsg13_lv_nmos[ids] * 1e6
  let tail_j = @n.x{$c}.n.xtaild.nsg13_lv_nmos[ids] / @n.x{$c}.n.xtaild.nsg13_lv_nmos[w]
  echo "stack_tail_vdsat_$c = $&tail_vdsat"
  echo "stack_tail_vds_$c = $&tail_vds"
  echo "stack_tail_ua_$c = $&tail_ua"
  echo "stack_tail_j_$c = $&tail_j"
  set vdsat = $&tail_vdsat
  set jop = $&jop
  dc vj 10 300 0.5
  let vgs = v(x{$c}.vdd) - v(x{$c}.s)
  let margin = v(x{$c}.vdd) - vgs - $vdsat - budget
  meas dc jmax find v(jset) when margin=0 > /dev/null
  meas dc mop find margin at=$jop > /dev/null
  meas dc vgsop find vgs at=$jop > /dev/null
  meas dc vgs50 find vgs at=50 > /dev/null
  echo "stack_vgs_jop_$c = $&vgsop"
  echo "stack_vgs_at_50_$c = $&vgs50"
  echo "stack_j_op_max_$c = $&jmax"
  echo "stack_margin_jop_$c = $&mop"
  let k = k + 1
end
.endc
.end

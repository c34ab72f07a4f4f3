stack budget of the X1 column at balance
* VGS of the ON device at density J, plus the VDS the tail needs at balance
* to carry the row's least current (x1_tail, 0.85 of I_T) with its gate set
* from the steered state, plus the VSS drop budget (5 mV, doc/template.md)
* and a 50 mV margin, against VDD.  The same budget is printed at balance,
* where the pair's source sits lower: one side at VDD - S/2 carrying half
* the row's least current, in place of the steered ON device.
.include ../sizing/x1_params.spi
* least tail ratio of the row x1_tail (signoff/ectile.limits.toml)
.param row=0.85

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

vj jset 0 {x1_it/x1_pair_w}
* J_op and the X1 tail density in uA/um, for the control section
vjop jop 0 {x1_it/x1_pair_w}
vjt jt 0 {x1_it/x1_tail_w}
vrow rowv 0 {row}
xtt jset tt
xss jset ss

.control
set num_threads=1
set corners = ( tt ss )
set temps = ( 25 125 )
* tail copies 1 to 3: widths 2, 1 and 1/2 times the X1 tail's
set widths = ( 2 1 0.5 )
let budget = 0.005 + 0.050
op
let row = v(rowv)
echo "stack_row = $&row"
foreach k 1 2
  set c = $corners[$k]
  option temp=$temps[$k]
  * AT J_OP
  op
  let jop = v(jop)
  let jt = v(jt)
  let vgs = v(x{$c}.vdd) - v(x{$c}.s)
  let vds_s = v(x{$c}.s)
  let vds_b = v(x{$c}.sb)
  let need = v(x{$c}.dn2)
  let need_built = v(x{$c}.dnb)
  let vdsat = @n.x{$c}.n.xk2.nsg13_lv_nmos[vdss]
  let cell_vds = v(x{$c}.xbuf.tail)
  let vbn = v(x{$c}.vbn)
  let vgs_tail = v(x{$c}.g2)
  echo "stack_vgs_jop_$c = $&vgs"
  echo "stack_tail_vds_steered_jop_$c = $&vds_s"
  echo "stack_tail_vds_balance_jop_$c = $&vds_b"
  echo "stack_tail_vgs_jop_$c = $&vgs_tail"
  echo "stack_tail_vdsat_jop_$c = $&vdsat"
  echo "stack_tail_vds_need_jop_$c = $&need"
  echo "stack_cell_vbn_$c = $&vbn"
  echo "stack_cell_tail_vds_steered_$c = $&cell_vds"
  echo "stack_cell_tail_vds_need_$c = $&need_built"
  set jop = $&jop
  set jt = $&jt
  * BUDGET AGAINST J
  * J from 10 to 400 uA/um in steps of 0.5
  dc vj 10 400 0.5
  let vgs = v(x{$c}.vdd) - v(x{$c}.s)
  meas dc vgs50 find vgs at=50 > /dev/null
  echo "stack_vgs_at_50_$c = $&vgs50"
  foreach j 1 2 3
    set f = $widths[$j]
    let dens = $jt / $f
    let dn = floor(dens + 0.5)
    set dn = $&dn
    let margin = v(x{$c}.s) - v(x{$c}.dn$j) - budget
    let margin_b = v(x{$c}.sb) - v(x{$c}.dn$j) - budget
    * greatest J of the sweep that keeps the budget, 0 where none does
    let jmax = vecmax(v(jset) * (margin ge 0))
    let jmax_b = vecmax(v(jset) * (margin_b ge 0))
    meas dc mop find margin at=$jop > /dev/null
    meas dc mop_b find margin_b at=$jop > /dev/null
    let mop = mop * 1000
    let mop_b = mop_b * 1000
    echo "stack_tail_j{$dn}_j_op_max_$c = $&jmax"
    echo "stack_tail_j{$dn}_margin_jop_mv_$c = $&mop"
    echo "stack_tail_j{$dn}_j_op_max_balance_$c = $&jmax_b"
    echo "stack_tail_j{$dn}_margin_balance_jop_mv_$c = $&mop_b"
  end
end
.endc
.end

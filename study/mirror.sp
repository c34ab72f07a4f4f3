tail mirror of the X1 cell on ectile_bias against a plain diode
* Tail current over mirror_ratio x IREF for the X1 cell of the CDL fed by
* the built bias cell (ectile_bias: drains through the series rppd, rows
* built) and by a plain diode of the same device (drains on the gate node,
* rows diode), with the input fully steered (steered) and at balance
* (balance), where the tail's drain sits lowest.  Beside each, the tail's
* VDS and VDSAT and the bias device's VDS.  The row x1_tail of
* signoff/ectile.limits.toml holds the ratio within 0.85 to 1.15.
.include ../sizing/x1_params.spi

* CORNERS
* A .lib section read inside a subckt stays local to it, so both corners
* sit in one circuit and the control section reads each at its temperature.
.subckt tt
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include mirror.cir
.ends
.subckt ss
.param vdd=1.08
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include mirror.cir
.ends

* mirror_ratio x IREF in A, for the control section
vref iref 0 {x1_mirror_ratio * x1_iref}
xtt tt
xss ss

.control
set num_threads=1
set corners = ( tt ss )
set temps = ( 25 125 )
* the X1 instances of mirror.cir, their rows and the bias device's drain
set insts = ( xbs xbb xds xdb )
set names = ( built_steered built_balance diode_steered diode_balance )
set drains = ( xbias.d xbias.d vbn vbn )
* bound of the row x1_tail
echo "mirror_bound_min = 0.85"
echo "mirror_bound_max = 1.15"
let k = 1
while k <= 2
  set c = $corners[$&k]
  option temp=$temps[$&k]
  op
  * drop of IREF across the series rppd
  let drop = v(x{$c}.xbs.iref) - v(x{$c}.xbs.xbias.d)
  echo "mirror_series_drop_v_$c = $&drop"
  let j = 1
  while j <= 4
    set x = $insts[$&j]
    set name = $names[$&j]
    set d = $drains[$&j]
    let ratio = @n.x{$c}.n.{$x}.xbuf.xmt.nsg13_lv_nmos[ids] / v(iref)
    let vds = v(x{$c}.{$x}.xbuf.tail)
    let vdsat = @n.x{$c}.n.{$x}.xbuf.xmt.nsg13_lv_nmos[vdss]
    let bias_vds = v(x{$c}.{$x}.$d)
    echo "mirror_tail_vds_{$name}_$c = $&vds"
    echo "mirror_tail_vdsat_{$name}_$c = $&vdsat"
    echo "mirror_bias_vds_{$name}_$c = $&bias_vds"
    echo "mirror_ratio_{$name}_$c = $&ratio"
    let j = j + 1
  end
  let k = k + 1
end
.endc
.end

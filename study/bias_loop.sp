replica loop of ectile_bias, loop gain and phase margin
* The loop of bias_loop.cir opened at XA1's gate.  Loop gain T = -v(REP) /
* v(REPG), positive at DC; its unity-gain frequency and phase margin at the
* least VBN load (one X1), at eight X1, more than the three of
* ectile_array_3, and at the X8 row, the X2, X4 and X8 of
* ectile_array_2_4_8 (fourteen X1 tails), at tt and ss.  Beside it,
* the closed cell of the CDL: its VBN impedance at DC and its peak, which
* a small margin raises near the unity-gain frequency.
.include ../sizing/x1_params.spi
.include bias_params.spi

* CORNERS
* A .lib section read inside a subckt stays local to it, so both corners
* sit in one circuit and the control section reads each at its temperature.
.subckt tt
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cdl/ectile_bias.cdl
.include bias_loop.cir
.ends
.subckt ss
.param vdd=1.08
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include ../cdl/ectile_bias.cdl
.include bias_loop.cir
.ends

xtt tt
xss ss

.control
set num_threads=1
set corners = ( tt ss )
set temps = ( 25 125 )
set loads = ( least most x8row )
set cells = ( 1 8 14 )
let k = 1
while k <= 2
  set c = $corners[$&k]
  option temp=$temps[$&k]
  op
  let vbn_cell = v(x{$c}.vbnc1)
  let vbn_open = v(x{$c}.vbn1)
  let rep = v(x{$c}.rep1)
  echo "loop_vbn_cell_v_$c = $&vbn_cell"
  echo "loop_vbn_open_v_$c = $&vbn_open"
  echo "loop_rep_v_$c = $&rep"
  ac dec 20 10 100g
  foreach n 1 2 3
    set load = $loads[$n]
    set cellsn = $cells[$n]
    let t = -v(x{$c}.rep{$cellsn}) / v(x{$c}.repg{$cellsn})
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    let a0 = tdb[0]
    let a0re = real(t[0])
    meas ac fu when tdb=0 fall=1 > /dev/null
    meas ac phu find tph at=fu > /dev/null
    let pm = 180 + phu
    let fu_mhz = fu / 1e6
    echo "loop_{$load}_cells_$c = $cellsn"
    echo "loop_{$load}_dc_gain_db_$c = $&a0"
    echo "loop_{$load}_dc_gain_real_$c = $&a0re"
    echo "loop_{$load}_unity_mhz_$c = $&fu_mhz"
    echo "loop_{$load}_pm_deg_$c = $&pm"
    let z = mag(v(x{$c}.vbnc{$cellsn}))
    let z0 = z[0] / 1000
    let zpk = vecmax(z) / 1000
    let zratio = zpk / z0
    meas ac fz max_at z > /dev/null
    let fz_mhz = fz / 1e6
    echo "loop_{$load}_closed_z_dc_kohm_$c = $&z0"
    echo "loop_{$load}_closed_z_peak_kohm_$c = $&zpk"
    echo "loop_{$load}_closed_z_peak_ratio_$c = $&zratio"
    echo "loop_{$load}_closed_z_peak_mhz_$c = $&fz_mhz"
  end
  let k = k + 1
end
.endc
.end

fT of sg13_lv_nmos against drain current density
* fT = gm / (2 pi Cgg) from the PSP operating point ([fug], whose Cgg holds
* the overlap charge), swept over VGS at the pair's VDS; an AC run of the
* current gain at each corner's peak checks it.
.include ../sizing/x1_params.spi
.param vds=0.5

* CORNERS
* A .lib section read inside a subckt stays local to it, so both corners
* sit in one circuit and the control section reads each at its temperature.
.subckt tt g
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ft.cir
.ends
.subckt ss g
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include ft.cir
.ends

vg g 0 dc 0.6 ac 1
* X1 pair width in um, for the control section
vw w 0 {x1_pair_w/1u}
* X1 density J_op in uA/um
vjop jop 0 {x1_it/x1_pair_w}
xtt g tt
xss g ss

.control
set num_threads=1
set corners = ( tt ss )
set temps = ( 25 125 )
let k = 1
while k <= 2
  set c = $corners[$&k]
  option temp=$temps[$&k]
  save v(g) v(w) v(jop) @n.x{$c}.n.xm.nsg13_lv_nmos[ids] @n.x{$c}.n.xm.nsg13_lv_nmos[fug] @n.x{$c}.n.xm.nsg13_lv_nmos[gm] @n.x{$c}.n.xm.nsg13_lv_nmos[cgg] @n.x{$c}.n.xm.nsg13_lv_nmos[cgsol] @n.x{$c}.n.xm.nsg13_lv_nmos[cgdol] v.x{$c}.vd#branch v.x{$c}.vin#branch
  dc vg 0.3 1.2 0.005
  * density in uA per um of width, fT in GHz
  let j = @n.x{$c}.n.xm.nsg13_lv_nmos[ids] / v(w) * 1e6
  let ft = @n.x{$c}.n.xm.nsg13_lv_nmos[fug] / 1e9
  let ftc = @n.x{$c}.n.xm.nsg13_lv_nmos[gm] / (2 * pi * (@n.x{$c}.n.xm.nsg13_lv_nmos[cgg] + @n.x{$c}.n.xm.nsg13_lv_nmos[cgsol] + @n.x{$c}.n.xm.nsg13_lv_nmos[cgdol])) / 1e9
  meas dc ftpk max ft > /dev/null
  meas dc vpk max_at ft > /dev/null
  meas dc jpt find j at=vpk > /dev/null
  let jop = v(jop)[0]
  meas dc ftop find ft when j=$&jop > /dev/null
  echo "ft_jpt_$c = $&jpt"
  echo "ft_peak_ghz_$c = $&ftpk"
  echo "ft_vgs_peak_$c = $&vpk"
  echo "ft_at_jop_ghz_$c = $&ftop"
  foreach jx 25 100 150
    meas dc ftx find ft when j=$jx > /dev/null
    echo "ft_at_{$jx}_ghz_$c = $&ftx"
  end
  * AC check: fT = f |id / ig| at 2 GHz, far below fT
  alter vg = $&vpk
  ac lin 1 2e9 2e9
  let h21 = abs(i(v.x{$c}.vd) / i(v.x{$c}.vin))
  let ftac = 2 * h21
  echo "ft_ac_peak_ghz_$c = $&ftac"
  let k = k + 1
end
.endc
.end

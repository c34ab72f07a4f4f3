gate resistance of the X1 pair, eq. 3 against the RF model
* Re(Zin) of sg13_lv_nmos with rfmode=1 at the X1 pair's fingers, at 1 GHz,
* gate off (no channel term) and at I_T, beside eq. 3:
*   R_G = rho W_F / (3 N_F L) + R_CONT / (N_CONT N_F)
* rho is either the RF model's RSHG (sg13g2_moslv_parm.lib line 314,
* rshg = 'rfmode * 3.0') or cornerRES.lib's rsh_rsil.
.include ../sizing/x1_params.spi

* CORNERS
* A .lib section read inside a subckt stays local to it, so both corners
* sit in one circuit and the control section reads each at its temperature.
.subckt tt won
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
vrsh rsh 0 {rsh_rsil}
.include gate_res.cir
.ends
.subckt ss won
.param vdd=1.08
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
vrsh rsh 0 {rsh_rsil}
.include gate_res.cir
.ends

von won 0 0
* finger width and length in um, fingers, for the control section
vwf wf 0 {x1_pair_w/x1_pair_ng/1u}
vl l 0 {x1_pair_l/1u}
vng ng 0 {x1_pair_ng}
xtt won tt
xss won ss

.control
set num_threads=1
set corners = ( tt ss )
set temps = ( 25 125 )
* current into the gate is -i(vin)
* RF model gate sheet, sg13g2_moslv_parm.lib line 314 (ohm per square)
let rshg = 3.0
* pc contact resistance, ihp-sg13g2-extract.tech "contact pc 15000" (mohm)
let rcont = 15
let k = 1
while k <= 2
  set c = $corners[$&k]
  option temp=$temps[$&k]
  op
  let poly_geom = v(wf) / (3 * v(ng) * v(l))
  let poly_rshg = rshg * poly_geom
  let poly_rsil = v(x{$c}.rsh) * poly_geom
  * one pc on every finger (Release 2b)
  let cont = rcont / v(ng)
  let rg_model = @n.x{$c}.n.xrf.nsg13_lv_nmos[rg]
  let rsil = v(x{$c}.rsh)
  echo "gate_rsh_rsil_$c = $&rsil"
  echo "gate_eq3_poly_rshg_ohm_$c = $&poly_rshg"
  echo "gate_eq3_poly_rsil_ohm_$c = $&poly_rsil"
  echo "gate_eq3_contact_ohm_$c = $&cont"
  echo "gate_model_rg_ohm_$c = $&rg_model"
  alter von = 0
  ac lin 1 1e9 1e9
  let re_off = real(-1 / i(v.x{$c}.vin))
  echo "gate_re_zin_off_ohm_$c = $&re_off"
  alter von = 1
  ac lin 1 1e9 1e9
  let re_on = real(-1 / i(v.x{$c}.vin))
  echo "gate_re_zin_on_ohm_$c = $&re_on"
  let k = k + 1
end
.endc
.end

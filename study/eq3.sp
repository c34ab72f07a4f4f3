eq. 3 poly term of the buffer family against the RF model
* sg13_lv_nmos with rfmode=1 at each drive's pair fingers (study/eq3.spi, from
* the CDL) and at two and four times the finger width, same count and
* length. The RF model's gate resistance ([rg], PSP 103.6 with the kit's
* ngcon=2) is
*   rg = rgo + RSHG (W_F / (3 ngcon) + xgw) / (ngcon N_F L) + rint / (N_F W_F L)
* so at a fixed count and length rg = a + b W_F + c / W_F, and the three
* widths give the distributed poly part b W_F apart from the fixed part a
* (rgo and the contact-to-channel poly xgw) and the area part c / W_F
* (rint, silicide to poly). study/eq3.tcl holds b W_F against eq. 3's poly
* term ("A 2.5-V 45-Gb/s Decision Circuit Using SiGe BiCMOS Logic",
* Section II), R_G = rho W_F / (3 N_F L) + R_CONT / (N_CONT N_F).
.include ../sizing/x1_params.spi
.include eq3.spi

* CORNERS
* A .lib section read inside a subckt stays local to it, so both corners
* sit in one circuit and the control section reads each at its temperature.
.subckt tt vd
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
vrsh rsh 0 {rsh_rsil}
.include eq3.cir
.ends
.subckt ss vd
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
vrsh rsh 0 {rsh_rsil}
.include eq3.cir
.ends

* drain level; [rg] holds no bias term
vd vd 0 {x1_swing}
xtt vd tt
xss vd ss

.control
set num_threads=1
set corners = ( tt ss )
set temps = ( 25 125 )
let k = 1
while k <= 2
  set c = $corners[$&k]
  option temp=$temps[$&k]
  op
  let rsil = v(x{$c}.rsh)
  echo "eq3_rsh_rsil_$c = $&rsil"
  * model card of the X1 devices; every device reads the same card
  let rshg = @x{$c}:x1w1:sg13g2_lv_nmos_psp_rf[rshg]
  let rgo = @x{$c}:x1w1:sg13g2_lv_nmos_psp_rf[rgo]
  let rint = @x{$c}:x1w1:sg13g2_lv_nmos_psp_rf[rint]
  echo "eq3_rshg_$c = $&rshg"
  echo "eq3_rgo_ohm_$c = $&rgo"
  let rint_um = rint * 1e12
  echo "eq3_rint_ohm_um2_$c = $&rint_um"
  foreach n 1 2 4 8
    let nf = @n.x{$c}.n.x{$n}w1.nsg13_lv_nmos[nf]
    let wf = @n.x{$c}.n.x{$n}w1.nsg13_lv_nmos[w] / nf / 1u
    let lg = @n.x{$c}.n.x{$n}w1.nsg13_lv_nmos[l] / 1u
    let ngcon = @n.x{$c}.n.x{$n}w1.nsg13_lv_nmos[ngcon]
    let r1 = @n.x{$c}.n.x{$n}w1.nsg13_lv_nmos[rg]
    let r2 = @n.x{$c}.n.x{$n}w2.nsg13_lv_nmos[rg]
    let r4 = @n.x{$c}.n.x{$n}w4.nsg13_lv_nmos[rg]
    * rg = a + P + Q at W_F, a + 2P + Q/2 at 2 W_F, a + 4P + Q/4 at 4 W_F
    let d1 = r2 - r1
    let d2 = r4 - r2
    let poly = (2 * d2 - d1) / 3
    let area = 2 * (poly - d1)
    let fixed = r1 - poly - area
    echo "eq3_x{$n}_fingers_$c = $&nf"
    echo "eq3_x{$n}_finger_width_um_$c = $&wf"
    echo "eq3_x{$n}_length_um_$c = $&lg"
    echo "eq3_x{$n}_ngcon_$c = $&ngcon"
    echo "eq3_x{$n}_model_rg_ohm_$c = $&r1"
    echo "eq3_x{$n}_model_poly_ohm_$c = $&poly"
    echo "eq3_x{$n}_model_area_ohm_$c = $&area"
    echo "eq3_x{$n}_model_fixed_ohm_$c = $&fixed"
  end
  let k = k + 1
end
.endc
.end

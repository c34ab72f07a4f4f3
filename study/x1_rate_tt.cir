x1 rate at tt, the chain of x1_rate.cir
* Sourced by the control section of x1_rate.sp after its ss runs.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25
.include ../sizing/x1_params.spi
.param vdd=1.2
.include x1_rate.cir
.end

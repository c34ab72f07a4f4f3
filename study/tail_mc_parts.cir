nominal circuit of tail_mc.sp for the parts of the tail ratio's sigma
* Sourced by the control section of tail_mc.sp after its samples.
.include ../sizing/x1_params.spi
.csparam tail_a={x1_tail_ratio * x1_iref}

* CORNERS
.subckt tt
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include tail_mc.cir
.ends
.subckt ss
.param vdd=1.08
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include tail_mc.cir
.ends

xtt tt
xss ss
.end

samples for the tail ratio statistics of tail_mc_stats.cir
* Three samples a corner.  At tt the higher steered state swaps between
* high and low; at ss high is always the higher.  By hand: tt greatest
* 1.1 1.2 1.0, mean 1.1, sigma 0.1; least 0.9 1.0 0.8, mean 0.9, sigma
* 0.1; balance 0.9 0.95 1.0, mean 0.95, sigma 0.05.  ss greatest 1.2 1.2
* 1.2, sigma 0; least 1 1.1 1.2, mean 1.1, sigma 0.1.
v1 a 0 1
r1 a 0 1k
.control
op
let samples = 3
let tt_high = vector(3)
let tt_low = vector(3)
let tt_balance = vector(3)
let ss_high = vector(3)
let ss_low = vector(3)
let ss_balance = vector(3)
compose tt_high values 1.1 1.0 1.0
compose tt_low values 0.9 1.2 0.8
compose tt_balance values 0.9 0.95 1.0
compose ss_high values 1.2 1.2 1.2
compose ss_low values 1.0 1.1 1.2
compose ss_balance values 1.0 1.0 1.0
source STATS
.endc
.end

tail ratio samples with no ss balance
* ss_balance is missing, so the statistics must report an error.
v1 a 0 1
r1 a 0 1k
.control
op
let samples = 2
compose tt_high values 1.1 1.0
compose tt_low values 0.9 1.2
compose tt_balance values 0.9 0.95
compose ss_high values 1.2 1.2
compose ss_low values 1.0 1.1
source STATS
.endc
.end

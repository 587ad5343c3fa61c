* bootstrap_switch start-up after a 1 us supply ramp

* supply ramp, clock swing follows the supply
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
vphase phase 0 pulse(0 1 10n 100p 100p 97n 200n)
ben en_source 0 v = v(vdd) * v(phase)
benb enb_source 0 v = v(vdd) * (1 - v(phase))
ren en_source en 100
renb enb_source enb 100

* input at the top of the range, outputs 10 mV below it
vinput source 0 0.85
rsource source vin 50
vload load 0 0.84

x1 vdd vss en enb vin load load load load load load bootstrap_switch

.option method=gear reltol=1e-4
.control
save v(vdd) v(vin) v(load) i(vload) v(x1.gate_boost) v(x1.boost_top) v(x1.boost_bottom)
tran 50p 3.41u 0 1n
let drop = v(vin) - v(load)
let gate_source = v(x1.gate_boost) - v(vin)
let boost = v(x1.boost_top) - v(x1.boost_bottom)

* settled figures, period 16
meas tran boost_settled find boost at=3.205u
meas tran vgs_settled avg gate_source from=3.29u to=3.305u
meas tran drop_settled avg drop from=3.29u to=3.305u
meas tran current_settled avg i(vload) from=3.29u to=3.305u
let ron_settled = drop_settled / current_settled

* second period after the ramp ends at 1 us
meas tran boost_second find boost at=1.205u
meas tran vgs_second avg gate_source from=1.29u to=1.305u
meas tran drop_second avg drop from=1.29u to=1.305u
meas tran current_second avg i(vload) from=1.29u to=1.305u
let ron_second = drop_second / current_second

let startup_boost_error_pct = 100 * (boost_settled - boost_second) / boost_settled
let startup_vgs_error_pct = 100 * (vgs_settled - vgs_second) / vgs_settled
let startup_ron_error_pct = 100 * (ron_second - ron_settled) / ron_settled
print ron_second ron_settled vgs_second vgs_settled
print startup_boost_error_pct startup_vgs_error_pct startup_ron_error_pct
.endc
.end

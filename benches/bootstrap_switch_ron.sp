* bootstrap_switch on-resistance, boost and release times, off leakage

vsupply vdd 0 {vdd}
vground vss 0 0

* sampling phase and complement, 100 ohm drivers
ven en_source 0 pulse(0 {vdd} 10n 100p 100p 97n 200n)
venb enb_source 0 pulse({vdd} 0 10n 100p 100p 97n 200n)
ren en_source en 100
renb enb_source enb 100

* input steps 0.35 to 0.85 V, one level a period, 50 ohm source
vinput source 0 pwl(0 0.6 160n 0.6 161n 0.35 360n 0.35 361n 0.45 560n 0.45 561n 0.55
+ 760n 0.55 761n 0.65 960n 0.65 961n 0.75 1160n 0.75 1161n 0.85)
rsource source vin 50

* outputs 10 mV below the input while on, at the far reference while off
vload load 0 pwl(0 0.59 110n 0.59 111n 0.4125 160n 0.4125 161n 0.34 310n 0.34 311n 0.7875
+ 360n 0.7875 361n 0.44 510n 0.44 511n 0.7875 560n 0.7875 561n 0.54 710n 0.54 711n 0.7875
+ 760n 0.7875 761n 0.64 910n 0.64 911n 0.4125 960n 0.4125 961n 0.74 1110n 0.74 1111n 0.4125
+ 1160n 0.4125 1161n 0.84 1310n 0.84 1311n 0.4125)

x1 vdd vss en enb vin load load load load load load bootstrap_switch

.option method=gear reltol=1e-4
.control
save v(en) v(vin) v(load) v(x1.gate_boost) i(vload) v(vdd)
tran 20p 1.41u 0 1n
let vdd_level = vecmax(v(vdd))
let half = vdd_level / 2
let drop = v(vin) - v(load)
let gate_source = v(x1.gate_boost) - v(vin)
let ron = vector(6)
let vgs = vector(6)
let boost = vector(6)
let release = vector(6)
let leak = vector(6)

* per level: boost time is en at half swing to 90 % of the settled gate-source voltage,
* release time is en at half swing to the gate crossing vin
let k = 1
while k <= 6
  let tk = 10n + k * 200n
  let from_on = tk + 80n
  let to_on = tk + 95n
  let from_off = tk + 130n
  let to_off = tk + 148n
  let late = tk + 50n
  meas tran vdrop avg drop from=$&from_on to=$&to_on
  meas tran ion avg i(vload) from=$&from_on to=$&to_on
  meas tran vgs_on avg gate_source from=$&from_on to=$&to_on
  meas tran ioff avg i(vload) from=$&from_off to=$&to_off
  let ron[k-1] = vdrop / ion
  let vgs[k-1] = vgs_on
  let leak[k-1] = abs(ioff)
  let target = 0.9 * vgs_on
  let t_boost = 1
  meas tran t_boost trig v(en) val=$&half rise=1 td=$&tk targ gate_source val=$&target rise=1 td=$&tk
  let boost[k-1] = t_boost
  let t_release = 1
  meas tran t_release trig v(en) val=$&half fall=1 td=$&late targ gate_source val=0 fall=1 td=$&late
  let release[k-1] = t_release
  let level = 0.25 + 0.1 * k
  let resistance = ron[k-1]
  echo input $&level ron $&resistance vgs $&vgs_on boost $&t_boost release $&t_release leak $&ioff
  let k = k + 1
end

let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let vgs_min = vecmin(vgs)
let boost_time_ns = vecmax(boost) * 1e9
let release_time_ns = vecmax(release) * 1e9
let leak_max_na = vecmax(leak) * 1e9
print ron_max ron_min vgs_min boost_time_ns release_time_ns leak_max_na
.endc
.end

* bootstrap_switch tracking, held charge, stress and supply power

vsupply vdd 0 {vdd}
vground vss 0 0

* sampling phase and complement through 100 ohm, early phase for the top-plate switch
ven en_source 0 pulse(0 {vdd} 10n 100p 100p 97n 200n)
venb enb_source 0 pulse({vdd} 0 10n 100p 100p 97n 200n)
vearly early 0 pulse(0 {vdd} 10n 100p 100p 96.5n 200n)
ren en_source en 100
renb enb_source enb 100

* input sine through 50 ohm
vsine source 0 sin(0.6 0.25 4.69meg)
rsource source vin 50

* cell under test and the loads of the stage, with the top-plate route across six segments
x1 vdd vss en enb vin out1 out2 out3 out4 out5 out6 bootstrap_switch
xcap1a out1 top cap_cmim w=7.5u l=7.5u
xcap1b out1 top cap_cmim w=7.5u l=7.5u
xcap2a out2 top cap_cmim w=7.5u l=7.5u
xcap2b out2 top cap_cmim w=7.5u l=7.5u
xcap3a out3 top cap_cmim w=7.5u l=7.5u
xcap3b out3 top cap_cmim w=7.5u l=7.5u
xcap4a out4 top cap_cmim w=7.5u l=7.5u
xcap4b out4 top cap_cmim w=7.5u l=7.5u
xcap5a out5 top cap_cmim w=7.5u l=7.5u
xcap5b out5 top cap_cmim w=7.5u l=7.5u
xcap6a out6 top cap_cmim w=7.5u l=7.5u
xcap6b out6 top cap_cmim w=7.5u l=7.5u
vcmi cmi 0 0.2
* The top plate must keep its route capacitance. Without it the input-switch turn-off kick
* pulls the floating top plate about 0.4 V below ground and the top-plate switch leaks.
xtop_route top 0 cparasitic C=20f
xtop top early cmi 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1

* other channel's switch, held off, and comparator inputs on vin
x2 vdd vss vss vdd vin other other other other other other bootstrap_switch
vother other 0 0.4125
ccomparators vin 0 30f

* reference drive of the bottom plates while off and an integrator on the top plate, ideal bench switches
vrefp refp 0 0.7875
vrefn refn 0 0.4125
vread read 0 pulse(0 1 109n 100p 100p 80n 200n)
.model readout sw vt=0.5 vh=0.1 ron=100 roff=1e12
s1 out1 refp read 0 readout
s2 out2 refp read 0 readout
s3 out3 refp read 0 readout
s4 out4 refn read 0 readout
s5 out5 refn read 0 readout
s6 out6 refn read 0 readout
s7 top sum read 0 readout
vvirtual virtual 0 0.2
eamplifier amplified 0 virtual sum 1e5
cfeedback sum amplified 1p
sreset sum amplified reset 0 readout
vreset reset 0 pulse(1 0 108n 100p 100p 80n 200n)

.option method=gear reltol=1e-5
.control
save v(amplified) v(top) v(early) v(x2.gate_boost) i(vsupply) v(en) v(enb) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(vdd) v(vin) v(x1.boost_bottom) v(x1.boost_top) v(x1.en_buffered) v(x1.gate_boost) v(x1.pass_gate)
tran 20p 3610n 0 1n
let vdd_level = vecmax(v(vdd))

* held value: charge moved onto the integrator when the plates go to the references, one sample a period
let count = 16
let held = vector(count)
let instant = vector(count)
let k = 0
while k < count
  let tk = 10n + (k + 2) * 200n
  let at_read = tk + 175n
  meas tran amplified_read find v(amplified) at=$&at_read
  let held[k] = 0.6 + (amplified_read - 0.2) * 1p / 1.032p
  let instant[k] = tk + 96.65n
  let k = k + 1
end

* best-fit delayed sine with offset, normal equations solved by Cramer's rule
let w = 2 * pi * 4.69meg
let s = sin(w * instant)
let c = cos(w * instant)
let n = length(held)
let ss = mean(s * s) * n
let sc = mean(s * c) * n
let s1 = mean(s) * n
let cc = mean(c * c) * n
let c1 = mean(c) * n
let ys = mean(held * s) * n
let yc = mean(held * c) * n
let y1 = mean(held) * n
let det = ss * (cc * n - c1 * c1) - sc * (sc * n - c1 * s1) + s1 * (sc * c1 - cc * s1)
let fa = (ys * (cc * n - c1 * c1) - sc * (yc * n - c1 * y1) + s1 * (yc * c1 - cc * y1)) / det
let fb = (ss * (yc * n - y1 * c1) - ys * (sc * n - c1 * s1) + s1 * (sc * y1 - yc * s1)) / det
let fc = (ss * (cc * y1 - c1 * yc) - sc * (sc * y1 - s1 * yc) + ys * (sc * c1 - cc * s1)) / det
let residual = held - (fa * s + fb * c + fc)
let track_error_mv = vecmax(abs(residual)) * 1000
let track_amplitude = sqrt(fa * fa + fb * fb)
let track_delay_ps = atan(fb / fa) / w * 1e12
let k = 0
while k < count
  let h = held[k]
  let r = residual[k]
  echo sample $&k held $&h residual $&r
  let k = k + 1
end
print track_error_mv track_amplitude track_delay_ps

* supply power over the sampled periods
let from_power = 10n + 2 * 200n
let to_power = 10n + 18 * 200n
meas tran supply_current avg i(vsupply) from=$&from_power to=$&to_power
let power_uw = -supply_current * vdd_level * 1e6
print power_uw

* the other channel's gate must stay low while vin swings
let off_gate_max_v = vecmax(v(x2.gate_boost))
print off_gate_max_v

* top-plate dip after the input switch opens
let top_min_v = vecmin(v(top))
print top_min_v

* largest voltage across two terminals of a device, whole run and settled part of each phase
let phase = time - 10n - floor((time - 10n) / 200n) * 200n
let window = (phase gt 5n) * (phase lt 95n) + (phase gt 112n) * (phase lt 188n)
set pairs = ( en_buffered/enb en_buffered/vdd enb/vdd en_buffered/vss enb/vss boost_bottom/enb boost_bottom/vss boost_top/gate_boost boost_top/vdd gate_boost/vdd gate_boost/pass_gate boost_top/pass_gate en/pass_gate boost_bottom/pass_gate boost_bottom/en boost_bottom/gate_boost en_buffered/gate_boost boost_bottom/vdd boost_bottom/en_buffered boost_bottom/vin gate_boost/vin boost_bottom/boost_top out1/vin gate_boost/out1 boost_bottom/out1 out2/vin gate_boost/out2 boost_bottom/out2 out3/vin gate_boost/out3 boost_bottom/out3 out4/vin gate_boost/out4 boost_bottom/out4 out5/vin gate_boost/out5 boost_bottom/out5 out6/vin gate_boost/out6 boost_bottom/out6 )
let edge = vector(40)
let steady = vector(40)
let edge[0] = vecmax(abs(v(x1.en_buffered) - v(enb)))
let steady[0] = vecmax(abs(v(x1.en_buffered) - v(enb)) * window)
let edge[1] = vecmax(abs(v(x1.en_buffered) - v(vdd)))
let steady[1] = vecmax(abs(v(x1.en_buffered) - v(vdd)) * window)
let edge[2] = vecmax(abs(v(enb) - v(vdd)))
let steady[2] = vecmax(abs(v(enb) - v(vdd)) * window)
let edge[3] = vecmax(abs(v(x1.en_buffered)))
let steady[3] = vecmax(abs(v(x1.en_buffered)) * window)
let edge[4] = vecmax(abs(v(enb)))
let steady[4] = vecmax(abs(v(enb)) * window)
let edge[5] = vecmax(abs(v(x1.boost_bottom) - v(enb)))
let steady[5] = vecmax(abs(v(x1.boost_bottom) - v(enb)) * window)
let edge[6] = vecmax(abs(v(x1.boost_bottom)))
let steady[6] = vecmax(abs(v(x1.boost_bottom)) * window)
let edge[7] = vecmax(abs(v(x1.boost_top) - v(x1.gate_boost)))
let steady[7] = vecmax(abs(v(x1.boost_top) - v(x1.gate_boost)) * window)
let edge[8] = vecmax(abs(v(x1.boost_top) - v(vdd)))
let steady[8] = vecmax(abs(v(x1.boost_top) - v(vdd)) * window)
let edge[9] = vecmax(abs(v(x1.gate_boost) - v(vdd)))
let steady[9] = vecmax(abs(v(x1.gate_boost) - v(vdd)) * window)
let edge[10] = vecmax(abs(v(x1.gate_boost) - v(x1.pass_gate)))
let steady[10] = vecmax(abs(v(x1.gate_boost) - v(x1.pass_gate)) * window)
let edge[11] = vecmax(abs(v(x1.boost_top) - v(x1.pass_gate)))
let steady[11] = vecmax(abs(v(x1.boost_top) - v(x1.pass_gate)) * window)
let edge[12] = vecmax(abs(v(en) - v(x1.pass_gate)))
let steady[12] = vecmax(abs(v(en) - v(x1.pass_gate)) * window)
let edge[13] = vecmax(abs(v(x1.boost_bottom) - v(x1.pass_gate)))
let steady[13] = vecmax(abs(v(x1.boost_bottom) - v(x1.pass_gate)) * window)
let edge[14] = vecmax(abs(v(x1.boost_bottom) - v(en)))
let steady[14] = vecmax(abs(v(x1.boost_bottom) - v(en)) * window)
let edge[15] = vecmax(abs(v(x1.boost_bottom) - v(x1.gate_boost)))
let steady[15] = vecmax(abs(v(x1.boost_bottom) - v(x1.gate_boost)) * window)
let edge[16] = vecmax(abs(v(x1.en_buffered) - v(x1.gate_boost)))
let steady[16] = vecmax(abs(v(x1.en_buffered) - v(x1.gate_boost)) * window)
let edge[17] = vecmax(abs(v(x1.boost_bottom) - v(vdd)))
let steady[17] = vecmax(abs(v(x1.boost_bottom) - v(vdd)) * window)
let edge[18] = vecmax(abs(v(x1.boost_bottom) - v(x1.en_buffered)))
let steady[18] = vecmax(abs(v(x1.boost_bottom) - v(x1.en_buffered)) * window)
let edge[19] = vecmax(abs(v(x1.boost_bottom) - v(vin)))
let steady[19] = vecmax(abs(v(x1.boost_bottom) - v(vin)) * window)
let edge[20] = vecmax(abs(v(x1.gate_boost) - v(vin)))
let steady[20] = vecmax(abs(v(x1.gate_boost) - v(vin)) * window)
let edge[21] = vecmax(abs(v(x1.boost_bottom) - v(x1.boost_top)))
let steady[21] = vecmax(abs(v(x1.boost_bottom) - v(x1.boost_top)) * window)
let edge[22] = vecmax(abs(v(out1) - v(vin)))
let steady[22] = vecmax(abs(v(out1) - v(vin)) * window)
let edge[23] = vecmax(abs(v(x1.gate_boost) - v(out1)))
let steady[23] = vecmax(abs(v(x1.gate_boost) - v(out1)) * window)
let edge[24] = vecmax(abs(v(x1.boost_bottom) - v(out1)))
let steady[24] = vecmax(abs(v(x1.boost_bottom) - v(out1)) * window)
let edge[25] = vecmax(abs(v(out2) - v(vin)))
let steady[25] = vecmax(abs(v(out2) - v(vin)) * window)
let edge[26] = vecmax(abs(v(x1.gate_boost) - v(out2)))
let steady[26] = vecmax(abs(v(x1.gate_boost) - v(out2)) * window)
let edge[27] = vecmax(abs(v(x1.boost_bottom) - v(out2)))
let steady[27] = vecmax(abs(v(x1.boost_bottom) - v(out2)) * window)
let edge[28] = vecmax(abs(v(out3) - v(vin)))
let steady[28] = vecmax(abs(v(out3) - v(vin)) * window)
let edge[29] = vecmax(abs(v(x1.gate_boost) - v(out3)))
let steady[29] = vecmax(abs(v(x1.gate_boost) - v(out3)) * window)
let edge[30] = vecmax(abs(v(x1.boost_bottom) - v(out3)))
let steady[30] = vecmax(abs(v(x1.boost_bottom) - v(out3)) * window)
let edge[31] = vecmax(abs(v(out4) - v(vin)))
let steady[31] = vecmax(abs(v(out4) - v(vin)) * window)
let edge[32] = vecmax(abs(v(x1.gate_boost) - v(out4)))
let steady[32] = vecmax(abs(v(x1.gate_boost) - v(out4)) * window)
let edge[33] = vecmax(abs(v(x1.boost_bottom) - v(out4)))
let steady[33] = vecmax(abs(v(x1.boost_bottom) - v(out4)) * window)
let edge[34] = vecmax(abs(v(out5) - v(vin)))
let steady[34] = vecmax(abs(v(out5) - v(vin)) * window)
let edge[35] = vecmax(abs(v(x1.gate_boost) - v(out5)))
let steady[35] = vecmax(abs(v(x1.gate_boost) - v(out5)) * window)
let edge[36] = vecmax(abs(v(x1.boost_bottom) - v(out5)))
let steady[36] = vecmax(abs(v(x1.boost_bottom) - v(out5)) * window)
let edge[37] = vecmax(abs(v(out6) - v(vin)))
let steady[37] = vecmax(abs(v(out6) - v(vin)) * window)
let edge[38] = vecmax(abs(v(x1.gate_boost) - v(out6)))
let steady[38] = vecmax(abs(v(x1.gate_boost) - v(out6)) * window)
let edge[39] = vecmax(abs(v(x1.boost_bottom) - v(out6)))
let steady[39] = vecmax(abs(v(x1.boost_bottom) - v(out6)) * window)
let worst_edge = 0
let worst_steady = 0
let i = 0
while i < length(edge)
  if edge[i] > edge[worst_edge]
    let worst_edge = i
  end
  if steady[i] > steady[worst_steady]
    let worst_steady = i
  end
  let i = i + 1
end
let edge_worst = edge[worst_edge]
let steady_worst = steady[worst_steady]
let n = worst_edge + 1
echo worst pair at the edges $pairs[$&n] $&edge_worst
let n = worst_steady + 1
echo worst pair when settled $pairs[$&n] $&steady_worst
let stress_edge_over_vdd = edge_worst - vdd_level
let stress_steady_over_vdd = steady_worst - vdd_level
print stress_edge_over_vdd stress_steady_over_vdd

* Boosted nodes against the substrate. The thin oxide's rule (VGS at most 1.65 V) holds gate to channel, and a
* boosted gate sits above vdd only while its channel is inverted at vin, so the depletion layer carries the rest.
let gate_bulk_max_v = vecmax(v(x1.gate_boost))
let pass_gate_bulk_max_v = vecmax(v(x1.pass_gate))
let boost_well_max_v = vecmax(v(x1.boost_top))
let oxide = vector(4)
let oxide[0] = vecmax(v(x1.gate_boost) - v(vin))
let oxide[1] = vecmax(v(x1.gate_boost) - v(out1))
let oxide[2] = vecmax(v(x1.boost_top) - v(x1.pass_gate))
let oxide[3] = vecmax(v(x1.boost_top) - v(x1.gate_boost))
let oxide_max_v = vecmax(oxide)
let terminal_max_v = edge_worst
print gate_bulk_max_v pass_gate_bulk_max_v boost_well_max_v oxide_max_v terminal_max_v
.endc
.end

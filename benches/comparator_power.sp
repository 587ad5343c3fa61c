* comparator power, static current, strobe load and ladder kickback at a 10 MHz strobe rate

* shared strobe driver, high from 0.3 ns to 2.8 ns of every 100 ns
vground vss 0 0
vreference supply_level 0 {vdd}
vstrobe strobe_drive 0 pulse(0 {vdd} 0.3n 100p 100p 2.4n 100n)
rstrobe strobe_drive strobe 100

* reference ladder fed through 5 ohm
vreference_top reference_top 0 0.7875
vreference_bottom reference_bottom 0 0.4125
rreference_top reference_top vrefp 5
rreference_bottom reference_bottom vrefn 5
xladder vrefp vrefn vss tap1 tap3 tap5 tap7 tap9 tap11 ladder

* full-scale input that swaps sign halfway between strobes, so every comparator toggles every cycle
vpositive positive_drive 0 pulse(0.85 0.35 50n 1n 1n 99n 200n)
vnegative negative_drive 0 pulse(0.35 0.85 50n 1n 1n 99n 200n)
rinp positive_drive inp 50
rinn negative_drive inn 50

* one comparator per reference, each with its own supply source and 20 fF on each output
.subckt slice inp inn refp refn strobe q vss
vsupply vdd 0 {vdd}
xcomparator vdd vss inp inn refp refn strobe q qb comparator
cq q 0 20f
cqb qb 0 20f
.ends
x0 inp inn tap1 tap11 strobe q0 vss slice
x1 inp inn tap3 tap9 strobe q1 vss slice
x2 inp inn tap5 tap7 strobe q2 vss slice
x3 inp inn tap7 tap5 strobe q3 vss slice
x4 inp inn tap9 tap3 strobe q4 vss slice
x5 inp inn tap11 tap1 strobe q5 vss slice

.option method=gear reltol=1e-4
.tran 100p 400n

.control
set noaskquit
save v(supply_level) v(strobe) i(vstrobe) v(tap1) v(tap3) v(tap5) v(tap7) v(tap9) v(tap11)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
+ i(v.x0.vsupply) i(v.x1.vsupply) i(v.x2.vsupply) i(v.x3.vsupply) i(v.x4.vsupply) i(v.x5.vsupply)
run

* Average power of each comparator over the last three cycles, and its supply current late in the
* reset phase, which is the tail node still recharging through the input pairs.
let level = v(supply_level)[0]
let last = length(time) - 1
let window = (time gt 100n) and (time lt 400n)
let quiet = (time gt 360n) and (time lt 395n)
let worst = 0
let worst_reset = 0
let index = 0
foreach name n312 n187 n62 p62 p187 p312
  set k = "$&index"
  let charge = integ(window * i(v.x{$k}.vsupply))
  let power = -1e6 * level * charge[last] / 300n
  echo "power_{$name}_uw = $&power"
  let worst = (power gt worst) * power + (power le worst) * worst
  let charge = integ(quiet * i(v.x{$k}.vsupply))
  let reset = abs(1e9 * charge[last] / 35n)
  let worst_reset = (reset gt worst_reset) * reset + (reset le worst_reset) * worst_reset
  let index = index + 1
end
echo "power_uw = $&worst"
echo "reset_current_na = $&worst_reset"

* strobe load per comparator, from the charge of the last rising edge
let edge = integ(((time gt 300.2n) and (time lt 301.5n)) * i(vstrobe))
let strobe_ff = -1e15 * edge[last] / level / 6
echo "strobe_load_ff = $&strobe_ff"

* Tap kickback against each tap's value just before the strobe: largest error from 5 ns after each
* strobe rise until the input steps, its peak before that, and what is left of it before the last strobe.
let late = ((time gt 105.3n) and (time lt 150n)) or ((time gt 205.3n) and (time lt 250n)) or ((time gt 305.3n) and (time lt 350n))
let early = ((time gt 100n) and (time lt 105.3n)) or ((time gt 200n) and (time lt 205.3n)) or ((time gt 300n) and (time lt 305.3n))
let before = (time gt 99n) and (time lt 100n)
let kickback = 0
let kick_peak = 0
let residual = 0
let settled = (time gt 299n) and (time lt 300n)
foreach tap tap1 tap3 tap5 tap7 tap9 tap11
  let level_before = integ(before * v($tap))
  let error = abs(v($tap) - level_before[last] / 1n)
  let value = vecmax(late * error)
  let kickback = (value gt kickback) * value + (value le kickback) * kickback
  let value = vecmax(early * error)
  let kick_peak = (value gt kick_peak) * value + (value le kick_peak) * kick_peak
  let level_settled = integ(settled * v($tap))
  let value = abs(level_settled[last] / 1n - v($tap)[0])
  let residual = (value gt residual) * value + (value le residual) * residual
end
let kickback = 1000 * kickback
let kick_peak = 1000 * kick_peak
echo "kickback_mv = $&kickback"
echo "kickback_peak_mv = $&kick_peak"
let residual = 1000 * residual
echo "kickback_residual_mv = $&residual"

* decisions held through reset: after the last three strobes the input is low, high, low
let half = level / 2
let hold_low = (time gt 140n) and (time lt 141n)
let hold_high = (time gt 240n) and (time lt 241n)
let hold_last = (time gt 340n) and (time lt 341n)
let wrong = 0
foreach output q0 q1 q2 q3 q4 q5
  let wrong = wrong + (vecmax(hold_low * v($output)) gt half) + (vecmax(hold_high * v($output)) lt half) + (vecmax(hold_last * v($output)) gt half)
end
echo "wrong_decisions = $&wrong"
.endc
.end

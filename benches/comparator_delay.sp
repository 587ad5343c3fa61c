* comparator decision time at 1 mV overdrive and sampling instant, all six references on the shared ladder

* supply and shared strobe driver, strobes every 100 ns from 0.5 ns
vsupply vdd 0 {vdd}
vground vss 0 0
vstrobe strobe_drive 0 pulse(0 {vdd} 0.5n 100p 100p 2.4n 100n)
rstrobe strobe_drive strobe 100

* reference ladder fed through 5 ohm
vreference_top reference_top 0 0.7875
vreference_bottom reference_bottom 0 0.4125
rreference_top reference_top vrefp 5
rreference_bottom reference_bottom vrefn 5
xladder vrefp vrefn vss tap1 tap3 tap5 tap7 tap9 tap11 ladder

* Each comparator gets its own input, each side through 50 ohm, so all six can sit at their thresholds at once.
vpositive0 positive_drive0 0 pwl(0 0.6 1 0.6)
vnegative0 negative_drive0 0 pwl(0 0.6 1 0.6)
vpositive1 positive_drive1 0 pwl(0 0.6 1 0.6)
vnegative1 negative_drive1 0 pwl(0 0.6 1 0.6)
vpositive2 positive_drive2 0 pwl(0 0.6 1 0.6)
vnegative2 negative_drive2 0 pwl(0 0.6 1 0.6)
vpositive3 positive_drive3 0 pwl(0 0.6 1 0.6)
vnegative3 negative_drive3 0 pwl(0 0.6 1 0.6)
vpositive4 positive_drive4 0 pwl(0 0.6 1 0.6)
vnegative4 negative_drive4 0 pwl(0 0.6 1 0.6)
vpositive5 positive_drive5 0 pwl(0 0.6 1 0.6)
vnegative5 negative_drive5 0 pwl(0 0.6 1 0.6)
rinp0 positive_drive0 inp0 50
rinn0 negative_drive0 inn0 50
rinp1 positive_drive1 inp1 50
rinn1 negative_drive1 inn1 50
rinp2 positive_drive2 inp2 50
rinn2 negative_drive2 inn2 50
rinp3 positive_drive3 inp3 50
rinn3 negative_drive3 inn3 50
rinp4 positive_drive4 inp4 50
rinn4 negative_drive4 inn4 50
rinp5 positive_drive5 inp5 50
rinn5 negative_drive5 inn5 50

* comparators from -312.5 mV to +312.5 mV, 20 fF on each output
xcomparator0 vdd vss inp0 inn0 tap1 tap11 strobe q0 qb0 comparator
xcomparator1 vdd vss inp1 inn1 tap3 tap9 strobe q1 qb1 comparator
xcomparator2 vdd vss inp2 inn2 tap5 tap7 strobe q2 qb2 comparator
xcomparator3 vdd vss inp3 inn3 tap7 tap5 strobe q3 qb3 comparator
xcomparator4 vdd vss inp4 inn4 tap9 tap3 strobe q4 qb4 comparator
xcomparator5 vdd vss inp5 inn5 tap11 tap1 strobe q5 qb5 comparator
cq0 q0 0 20f
cqb0 qb0 0 20f
cq1 q1 0 20f
cqb1 qb1 0 20f
cq2 q2 0 20f
cqb2 qb2 0 20f
cq3 q3 0 20f
cqb3 qb3 0 20f
cq4 q4 0 20f
cqb4 qb4 0 20f
cq5 q5 0 20f
cqb5 qb5 0 20f

.option method=gear reltol=1e-4

.control
set noaskquit
let nominal = vector(6)
let nominal[0] = -0.3125
let nominal[1] = -0.1875
let nominal[2] = -0.0625
let nominal[3] = 0.0625
let nominal[4] = 0.1875
let nominal[5] = 0.3125

* static thresholds, read at the second strobe, 11 steps over +-32 mV
save v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5)
let low = nominal - 0.032
let high = nominal + 0.032
let step = 0
while step < 11
  let middle = (low + high) / 2
  let index = 0
  while index < 6
    set k = "$&index"
    let value = 0.6 + middle[index] / 2
    alter @vpositive{$k}[pwl] = [ 0 $&value 1 $&value ]
    let value = 0.6 - middle[index] / 2
    alter @vnegative{$k}[pwl] = [ 0 $&value 1 $&value ]
    let index = index + 1
  end
  tran 50p 103.2n 0 2n
  let last = length(time) - 1
  let above = vector(6)
  let above[0] = v(q0)[last] gt v(qb0)[last]
  let above[1] = v(q1)[last] gt v(qb1)[last]
  let above[2] = v(q2)[last] gt v(qb2)[last]
  let above[3] = v(q3)[last] gt v(qb3)[last]
  let above[4] = v(q4)[last] gt v(qb4)[last]
  let above[5] = v(q5)[last] gt v(qb5)[last]
  let high = above * middle + (1 - above) * high
  let low = above * low + (1 - above) * middle
  destroy all
  let step = step + 1
end
let threshold = (low + high) / 2

* 1 mV below the threshold for the strobe at 100 ns, above for the one at 200 ns, below for the one at 300 ns
let index = 0
while index < 6
  set k = "$&index"
  let below = 0.6 + (threshold[index] - 0.001) / 2
  let over = 0.6 + (threshold[index] + 0.001) / 2
  alter @vpositive{$k}[pwl] = [ 0 $&over 50n $&over 50.1n $&below 150n $&below 150.1n $&over 250n $&over 250.1n $&below ]
  let below = 0.6 - (threshold[index] - 0.001) / 2
  let over = 0.6 - (threshold[index] + 0.001) / 2
  alter @vnegative{$k}[pwl] = [ 0 $&over 50n $&over 50.1n $&below 150n $&below 150.1n $&over 250n $&over 250.1n $&below ]
  let index = index + 1
end
* Vectors made after a tran are lost at destroy all, so the middle of the strobe at 100 ns, which the
* ramps below need, is made here first and only filled in after the run.
save v(vdd) v(strobe)
let strobe_middle = 0
tran 10p 303.2n 0 20p

* Settling times come from the time spent short of the settled levels inside each strobe's window,
* so a missed decision reads as a delay near 3 ns rather than as a failed measurement.
let settled_high = 0.9 * v(vdd)[0]
let settled_low = 0.1 * v(vdd)[0]
let middle = 0.5 * v(vdd)[0]
let last = length(time) - 1
let rise_window = (time gt 200n) and (time lt 203.2n)
let fall_window = time gt 300n
let strobe_rise = integ(((time gt 200n) and (time lt 201n)) * (v(strobe) lt middle))
let strobe_fall = integ(((time gt 300n) and (time lt 301n)) * (v(strobe) lt middle))
let strobe_middle = 100n + strobe_rise[last]
let delay = vector(6)
let index = 0
foreach name n312 n187 n62 p62 p187 p312
  set k = "$&index"
  let unsettled = integ(rise_window * ((v(q$k) lt settled_high) or (v(qb$k) gt settled_low)))
  let up = unsettled[last] - strobe_rise[last]
  let unsettled = integ(fall_window * ((v(qb$k) lt settled_high) or (v(q$k) gt settled_low)))
  let down = unsettled[last] - strobe_fall[last]
  let value = 1e9 * ((up gt down) * up + (up le down) * down)
  echo "delay_{$name}_ns = $&value"
  let delay[index] = value
  let index = index + 1
end
let worst = vecmax(delay)
echo "delay_ns = $&worst"
destroy all

* Sampling instant: the input ramps at 50 mV/ns through the threshold around the strobe. A rising and a
* falling ramp are bisected on the input at the strobe's middle, and half their difference over the slope
* is how long after the strobe's middle the input is taken.
save v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5)
let slope = 0.05e9
let span = 1.5n
let direction = -1
while direction < 2
  let low = threshold - 0.032
  let high = threshold + 0.032
  let step = 0
  while step < 11
    let middle = (low + high) / 2
    let start = strobe_middle - span
    let stop = strobe_middle + span
    let index = 0
    while index < 6
      set k = "$&index"
      let before = middle[index] - direction * slope * span
      let after = middle[index] + direction * slope * span
      let value = 0.6 + before / 2
      let value2 = 0.6 + after / 2
      alter @vpositive{$k}[pwl] = [ 0 $&value $&start $&value $&stop $&value2 ]
      let value = 0.6 - before / 2
      let value2 = 0.6 - after / 2
      alter @vnegative{$k}[pwl] = [ 0 $&value $&start $&value $&stop $&value2 ]
      let index = index + 1
    end
    tran 50p 103.2n 0 2n
    let last = length(time) - 1
    let above = vector(6)
    let above[0] = v(q0)[last] gt v(qb0)[last]
    let above[1] = v(q1)[last] gt v(qb1)[last]
    let above[2] = v(q2)[last] gt v(qb2)[last]
    let above[3] = v(q3)[last] gt v(qb3)[last]
    let above[4] = v(q4)[last] gt v(qb4)[last]
    let above[5] = v(q5)[last] gt v(qb5)[last]
    let high = above * middle + (1 - above) * high
    let low = above * low + (1 - above) * middle
    destroy all
    let step = step + 1
  end
  if direction lt 0
    let falling = (low + high) / 2
  else
    let rising = (low + high) / 2
  end
  let direction = direction + 2
end
let sampling = 1e12 * (falling - rising) / (2 * slope)
let index = 0
foreach name n312 n187 n62 p62 p187 p312
  let value = sampling[index]
  echo "sampling_after_strobe_{$name}_ps = $&value"
  let index = index + 1
end
let value = mean(sampling)
echo "sampling_after_strobe_ps = $&value"
* the mean of the two ramps should land on the static threshold
let value = 1000 * vecmax(abs((falling + rising) / 2 - threshold))
echo "ramp_threshold_check_mv = $&value"
.endc
.end

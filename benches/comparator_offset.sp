* comparator thresholds at all six references on the shared ladder, by bisection

* supply and shared strobe driver, strobes at 0.5 ns and 100.5 ns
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

* one input for all six, each side through 50 ohm
vpositive positive_drive 0 0.6
vnegative negative_drive 0 0.6
rinp positive_drive inp 50
rinn negative_drive inn 50

* comparators from -312.5 mV to +312.5 mV, 20 fF on each output
xcomparator0 vdd vss inp inn tap1 tap11 strobe q0 qb0 comparator
xcomparator1 vdd vss inp inn tap3 tap9 strobe q1 qb1 comparator
xcomparator2 vdd vss inp inn tap5 tap7 strobe q2 qb2 comparator
xcomparator3 vdd vss inp inn tap7 tap5 strobe q3 qb3 comparator
xcomparator4 vdd vss inp inn tap9 tap3 strobe q4 qb4 comparator
xcomparator5 vdd vss inp inn tap11 tap1 strobe q5 qb5 comparator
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

* static tap differences seen by each comparator
save v(tap1) v(tap3) v(tap5) v(tap7) v(tap9) v(tap11)
op
let reference = vector(6)
let reference[0] = v(tap1) - v(tap11)
let reference[1] = v(tap3) - v(tap9)
let reference[2] = v(tap5) - v(tap7)
let reference[3] = v(tap7) - v(tap5)
let reference[4] = v(tap9) - v(tap3)
let reference[5] = v(tap11) - v(tap1)
setplot const
let reference = op1.reference
destroy op1

* The input is shared, so each threshold gets its own bisection while all six comparators strobe
* and kick the ladder and the inputs as they do in the stage. The decision is read after the
* second strobe: the first one leaves the tail nodes as every later strobe finds them.
save v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5)
let nominal = vector(6)
let nominal[0] = -0.3125
let nominal[1] = -0.1875
let nominal[2] = -0.0625
let nominal[3] = 0.0625
let nominal[4] = 0.1875
let nominal[5] = 0.3125
let threshold = vector(6)
let railed = 0
let index = 0
while index < 6
  set k = "$&index"
  let low = nominal[index] - 0.032
  let high = nominal[index] + 0.032
  let step = 0
  while step < 10
    let middle = (low + high) / 2
    let value = 0.6 + middle / 2
    alter vpositive dc = $&value
    let value = 0.6 - middle / 2
    alter vnegative dc = $&value
    tran 50p 103.2n 0 2n
    let last = length(time) - 1
    let above = v(q$k)[last] gt v(qb$k)[last]
    let high = above * middle + (1 - above) * high
    let low = above * low + (1 - above) * middle
    destroy all
    let step = step + 1
  end
  let threshold[index] = (low + high) / 2
  let railed = railed + (abs(threshold[index] - nominal[index]) gt 0.0319)
  let index = index + 1
end

* thresholds in mV, errors against each comparator's own taps and against the ideal ladder
let threshold = 1000 * threshold
let error = threshold - 1000 * reference
let ladder_error = 1000 * (reference - nominal)
let index = 0
foreach name n312 n187 n62 p62 p187 p312
  let value = threshold[index]
  echo "thr_{$name}_mv = $&value"
  let value = error[index]
  echo "error_{$name}_mv = $&value"
  let index = index + 1
end
let worst = vecmax(abs(error))
echo "worst_error_mv = $&worst"
let worst = vecmax(abs(ladder_error))
echo "ladder_error_mv = $&worst"
let worst = vecmax(abs(threshold - 1000 * nominal))
echo "worst_total_error_mv = $&worst"
echo "bisection_at_limit = $&railed"
.endc
.end

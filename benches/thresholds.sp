* thresholds: the ladder and six comparators, each threshold found to 1 mV by bisection over +-60 mV

.include ../spice/sub_adc.spice

vdd vdd 0 {vdd}
vrefp vrefp_source 0 0.7875
rrefp vrefp_source vrefp 5
vrefn vrefn_source 0 0.4125
rrefn vrefn_source vrefn 5
xsub vdd 0 inp inn vrefp vrefn strobe q5 q4 q3 q2 q1 q0 sub_adc

* two strobes, 2.5 ns each, 100 ns apart as in the stage, through 100 ohm; the second one decides, since the
* comparator's tail only reaches its periodic state after the first
vstrobe strobe_source 0 pulse(0 {vdd} 10n 100p 100p 2.4n 100n)
rstrobe strobe_source strobe 100

* decision latches of two channels on each output
cq5 q5 0 20f
cq4 q4 0 20f
cq3 q3 0 20f
cq2 q2 0 20f
cq1 q1 0 20f
cq0 q0 0 20f

* differential input at 0.6 V common mode through 50 ohm a side
vinp inp_source 0 0.6
rinp inp_source inp 50
vinn inn_source 0 0.6
rinn inn_source inn 50

.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5 itl4=40

.control
save q5 q4 q3 q2 q1 q0 vdd
let ideal = vector(6)
let ideal[0] = -0.3125
let ideal[1] = -0.1875
let ideal[2] = -0.0625
let ideal[3] = 0.0625
let ideal[4] = 0.1875
let ideal[5] = 0.3125
let found = vector(6)
let vcmin = 0.6
let k = 0
while k < 6
  let low = ideal[k] - 0.06
  let high = ideal[k] + 0.06
  let trial = vector(2)
  let trial[0] = low
  let trial[1] = high
  let bracket = vector(2)
  let j = 0
  while j < 2
    let vp = vcmin + trial[j]/2
    let vn = vcmin - trial[j]/2
    alter vinp = $&vp
    alter vinn = $&vn
    tran 1n 115n
    let last = v(q$&k)[length(time) - 1]/v(vdd)[length(time) - 1]
    set run = $curplot
    setplot const
    let bracket[j] = {$run}.last
    destroy $run
    let j = j + 1
  end
* an unfound threshold prints 1e3, which the post rejects
  let found[k] = 1e3
  if bracket[0] > 0.3 | bracket[1] < 0.7
    echo "threshold $&k lies outside +-60 mV of ideal, or a window end is undecided"
  else
    let step = 0
    while step < 7
      let middle = (low + high)/2
      let vp = vcmin + middle/2
      let vn = vcmin - middle/2
      alter vinp = $&vp
      alter vinn = $&vn
      tran 1n 115n
      let last = v(q$&k)[length(time) - 1]/v(vdd)[length(time) - 1]
      set run = $curplot
      setplot const
      let level = {$run}.last
      destroy $run
      if level > 0.7
        let high = middle
      else
        if level < 0.3
          let low = middle
        else
          echo "comparator $&k undecided at the end of a strobe"
          let step = 99
        end
      end
      let step = step + 1
    end
    if step < 99
      let found[k] = (low + high)/2
    end
  end
  let k = k + 1
end
setplot const
print found ideal > thresholds.txt
* CPU time of the run, for the table of bench times
rusage time
quit
.endc
.end

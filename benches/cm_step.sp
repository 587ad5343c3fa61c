* cm_step: output common mode after a common-mode current step into both outputs during an amplify phase

.include harness.spice
xdut vdd 0 inp inn clk vrefp vrefn vcm ibias outp outn d5 d4 d3 d2 d1 d0 phase capture stage
vclock clock_source 0 pulse(0 {vdd} {tclock} 100p 100p {period/2-100p} {period})

* zero differential input at vcm
vinp inp_source 0 dc {vcm_level} pwl(0 0 {tramp} {vcm_level})
rinp inp_source inp 50
vinn inn_source 0 dc {vcm_level} pwl(0 0 {tramp} {vcm_level})
rinn inn_source inn 50

* The step comes 20 ns into channel a's eighth amplify phase, after seven start-up cycles, and the run ends 5 ns
* before the next clock edge. The post compares it with the same stretch one clock period earlier.
.param step_time=1.72u step_current=20u
vstep step 0 pwl(0 0 {step_time} 0 {step_time+100p} 1)
gstepp 0 outp step 0 {step_current}
gstepn 0 outn step 0 {step_current}

.tran 10n 1.795u 0 {tstep_max}

.control
save v(outp) v(outn) v(clk) v(step)
run
set wr_vecnames
set wr_singlescale
wrdata cm_step.txt v(outp) v(outn) v(clk) v(step)
* CPU time of the run, for the table of bench times
rusage time
quit
.endc
.end

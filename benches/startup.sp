* startup: supply ramp with the clock running, output common mode 12 clock cycles after the ramp

.include harness.spice
xdut vdd 0 inp inn clk vrefp vrefn vcm ibias outp outn d5 d4 d3 d2 d1 d0 phase capture stage

* the clock runs from the start, its swing following the supply
vunit clock_unit 0 pulse(0 1 0 100p 100p {period/2-100p} {period})
bclock clock_source 0 v=v(vdd)*v(clock_unit)

vinp inp_source 0 dc {vcm_level} pwl(0 0 {tramp} {vcm_level})
rinp inp_source inp 50
vinn inn_source 0 dc {vcm_level} pwl(0 0 {tramp} {vcm_level})
rinn inn_source inn 50

.tran 10n {tramp+12*period+10n} 0 {tstep_max}

.control
save v(outp) v(outn) v(vcm) v(vdd) v(xdut.f1e) v(xdut.f2e)
run
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(outp) v(outn) v(vcm) v(vdd) v(xdut.f1e) v(xdut.f2e)
* CPU time of the run, for the table of bench times
rusage time
quit
.endc
.end

* ramp: slow differential ramp over full scale, 4 start-up cycles then 64 samples through both channels

.include harness.spice
xdut vdd 0 inp inn clk vrefp vrefn vcm ibias outp outn d5 d4 d3 d2 d1 d0 phase capture stage
vclock clock_source 0 pulse(0 {vdd} {tclock} 100p 100p {period/2-100p} {period})

* -0.495 V to +0.495 V differential between the 9th and the 72nd sampling instant
.param span=0.495 tstart=1.1u tstop_ramp=7.4u
vinp inp_source 0 pwl(0 {vcm_level-span/2} {tstart} {vcm_level-span/2} {tstop_ramp} {vcm_level+span/2} 7.6u {vcm_level+span/2})
rinp inp_source inp 50
vinn inn_source 0 pwl(0 {vcm_level+span/2} {tstart} {vcm_level+span/2} {tstop_ramp} {vcm_level-span/2} 7.6u {vcm_level-span/2})
rinn inn_source inn 50

.tran 10n 7.51u 0 {tstep_max}

.control
save v(outp) v(outn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(inp_source) v(inn_source) v(vdd)
save v(xdut.f1e) v(xdut.f2e)
run
set wr_vecnames
set wr_singlescale
wrdata ramp.txt v(outp) v(outn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(inp_source) v(inn_source) v(vdd)
+ v(xdut.f1e) v(xdut.f2e)
* CPU time of the run, for the table of bench times
rusage time
quit
.endc
.end

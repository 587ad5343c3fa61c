* convert: -1 dBFS sine at 15/32 of 10 MS/s through both channels, 4 start-up cycles then 32 samples

.include harness.spice
xdut vdd 0 inp inn clk vrefp vrefn vcm ibias outp outn d5 d4 d3 d2 d1 d0 phase capture stage
* duty_error lengthens the high half of the clock (make duty-cycle)
.param duty_error=0
vclock clock_source 0 pulse(0 {vdd} {tclock} 100p 100p {period/2-100p+duty_error} {period})

* 0.4456 V differential peak at 4.6875 MHz from a 100 ohm differential source
.param amplitude=0.4456 fin=4.6875e6
vinp inp_source 0 sin({vcm_level} {amplitude/2} {fin} {tclock} 0 0)
rinp inp_source inp 50
vinn inn_source 0 sin({vcm_level} {-amplitude/2} {fin} {tclock} 0 0)
rinn inn_source inn 50

.tran 10n 4.31u 0 {tstep_max}

.control
save v(outp) v(outn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(phase) v(capture) v(inp_source) v(inn_source)
save v(xdut.f1e) v(xdut.f2e)
save v(clk) v(vdd) i(vdd) v(vrefp) i(vrefp) v(vrefn) i(vrefn) v(vcm) i(vcm) v(ibias)
run
set wr_vecnames
set wr_singlescale
wrdata convert.txt v(outp) v(outn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(phase) v(capture) v(inp_source) v(inn_source)
+ v(xdut.f1e) v(xdut.f2e)
+ v(clk) v(vdd) i(vdd) v(vrefp) i(vrefp) v(vrefn) i(vrefn) v(vcm) i(vcm) v(ibias)
* CPU time of the run, for the table of bench times
rusage time
quit
.endc
.end

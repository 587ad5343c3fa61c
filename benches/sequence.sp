* sequence: seeded levels, full-scale steps between the channels and overloads, 4 start-up cycles then 24 samples

.include harness.spice
xdut vdd 0 inp inn clk vrefp vrefn vcm ibias outp outn d5 d4 d3 d2 d1 d0 phase capture stage
vclock clock_source 0 pulse(0 {vdd} {tclock} 100p 100p {period/2-100p} {period})

* sample k is taken 0.3 ns after clock edge k+1; the levels start with sample 8
.param t_first={tclock+period/2+0.3n+50n+8*period/2}
.include sequence_input.spice
rinp inp_source inp 50
rinn inn_source inn 50

.tran 10n {t_first+24*period/2-40n} 0 {tstep_max}

.control
save v(outp) v(outn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(inp_source) v(inn_source) v(vdd)
save v(xdut.f1e) v(xdut.f2e)
run
set wr_vecnames
set wr_singlescale
wrdata sequence.txt v(outp) v(outn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(inp_source) v(inn_source) v(vdd)
+ v(xdut.f1e) v(xdut.f2e)
* CPU time of the run, for the table of bench times
rusage time
quit
.endc
.end

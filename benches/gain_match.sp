* gain_match: two inputs in one code segment through each channel, 4 start-up cycles then 16 samples

.include harness.spice
xdut vdd 0 inp inn clk vrefp vrefn vcm ibias outp outn d5 d4 d3 d2 d1 d0 phase capture stage
vclock clock_source 0 pulse(0 {vdd} {tclock} 100p 100p {period/2-100p} {period})

* Sample k is taken 0.3 ns after clock edge k+1 (channel a on falling edges, k even). Each level is held for
* four samples, two per channel: -40 mV from start-up to sample 11, +40 mV for 12 to 15, -40 mV for 16 to 19
* and +40 mV for 20 to 23, all in code 3. The post fits only the samples that follow one of the same level.
.param low=-0.04 high=0.04 t0={tclock+period/2+0.3n+50n} step=100n
vinp inp_source 0 pwl(0 {vcm_level+low/2}
+ {t0+11*step} {vcm_level+low/2} {t0+11*step+1n} {vcm_level+high/2}
+ {t0+15*step} {vcm_level+high/2} {t0+15*step+1n} {vcm_level+low/2}
+ {t0+19*step} {vcm_level+low/2} {t0+19*step+1n} {vcm_level+high/2})
rinp inp_source inp 50
vinn inn_source 0 pwl(0 {vcm_level-low/2}
+ {t0+11*step} {vcm_level-low/2} {t0+11*step+1n} {vcm_level-high/2}
+ {t0+15*step} {vcm_level-high/2} {t0+15*step+1n} {vcm_level-low/2}
+ {t0+19*step} {vcm_level-low/2} {t0+19*step+1n} {vcm_level-high/2})
rinn inn_source inn 50

.tran 10n {t0+24*step-40n} 0 {tstep_max}

.control
save v(outp) v(outn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(inp_source) v(inn_source) v(vdd)
save v(xdut.f1e) v(xdut.f2e)
run
set wr_vecnames
set wr_singlescale
wrdata gain_match.txt v(outp) v(outn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(inp_source) v(inn_source) v(vdd)
+ v(xdut.f1e) v(xdut.f2e)
* CPU time of the run, for the table of bench times
rusage time
quit
.endc
.end

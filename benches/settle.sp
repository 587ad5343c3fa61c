* settle: worst steps between channels, with and without a doubled amplify phase; memory and overload cases

.include harness.spice
xdut vdd 0 inp inn clk vrefp vrefn vcm ibias outp outn d5 d4 d3 d2 d1 d0 phase capture stage

* Sample k is taken 0.3 ns after clock edge k+1 (channel a on falling edges, k even) and read 100 ns later.
* Clock pulse 12 ends channel a's sample 24, whose amplify phase stretch_a doubles; pulse 14 stays high for
* stretch_b longer, which doubles channel b's amplify phase for sample 27.
.param stretch_a=100n stretch_b=100n
.func rise(m) {tclock + m*period + (m >= 13)*stretch_a + (m >= 15)*stretch_b}
.func fall(m) {rise(m) + period/2 + (m == 14)*stretch_b}
vclock clock_source 0 pwl(0 0
+ {rise(0)} 0 {rise(0)+100p} {vdd} {fall(0)} {vdd} {fall(0)+100p} 0
+ {rise(1)} 0 {rise(1)+100p} {vdd} {fall(1)} {vdd} {fall(1)+100p} 0
+ {rise(2)} 0 {rise(2)+100p} {vdd} {fall(2)} {vdd} {fall(2)+100p} 0
+ {rise(3)} 0 {rise(3)+100p} {vdd} {fall(3)} {vdd} {fall(3)+100p} 0
+ {rise(4)} 0 {rise(4)+100p} {vdd} {fall(4)} {vdd} {fall(4)+100p} 0
+ {rise(5)} 0 {rise(5)+100p} {vdd} {fall(5)} {vdd} {fall(5)+100p} 0
+ {rise(6)} 0 {rise(6)+100p} {vdd} {fall(6)} {vdd} {fall(6)+100p} 0
+ {rise(7)} 0 {rise(7)+100p} {vdd} {fall(7)} {vdd} {fall(7)+100p} 0
+ {rise(8)} 0 {rise(8)+100p} {vdd} {fall(8)} {vdd} {fall(8)+100p} 0
+ {rise(9)} 0 {rise(9)+100p} {vdd} {fall(9)} {vdd} {fall(9)+100p} 0
+ {rise(10)} 0 {rise(10)+100p} {vdd} {fall(10)} {vdd} {fall(10)+100p} 0
+ {rise(11)} 0 {rise(11)+100p} {vdd} {fall(11)} {vdd} {fall(11)+100p} 0
+ {rise(12)} 0 {rise(12)+100p} {vdd} {fall(12)} {vdd} {fall(12)+100p} 0
+ {rise(13)} 0 {rise(13)+100p} {vdd} {fall(13)} {vdd} {fall(13)+100p} 0
+ {rise(14)} 0 {rise(14)+100p} {vdd} {fall(14)} {vdd} {fall(14)+100p} 0
+ {rise(15)} 0 {rise(15)+100p} {vdd} {fall(15)} {vdd} {fall(15)+100p} 0)

* Differential input held over each sampling instant, changed 50 ns after it
.param fs=0.495 over=0.629 mid=0.1
.param t0={tclock+period/2+0.3n+50n} step=100n
vinp inp_source 0 pwl(0 {vcm_level}
+ {t0+8*step} {vcm_level} {t0+8*step+1n} {vcm_level+fs/2}
+ {t0+9*step} {vcm_level+fs/2} {t0+9*step+1n} {vcm_level-fs/2}
+ {t0+12*step} {vcm_level-fs/2} {t0+12*step+1n} {vcm_level}
+ {t0+13*step} {vcm_level} {t0+13*step+1n} {vcm_level+fs/2}
+ {t0+14*step} {vcm_level+fs/2} {t0+14*step+1n} {vcm_level-fs/2}
+ {t0+17*step} {vcm_level-fs/2} {t0+17*step+1n} {vcm_level+over/2}
+ {t0+18*step} {vcm_level+over/2} {t0+18*step+1n} {vcm_level+mid/2}
+ {t0+21*step} {vcm_level+mid/2} {t0+21*step+1n} {vcm_level}
+ {t0+22*step} {vcm_level} {t0+22*step+1n} {vcm_level+fs/2}
+ {t0+23*step} {vcm_level+fs/2} {t0+23*step+1n} {vcm_level-fs/2}
+ {t0+24*step+stretch_a} {vcm_level-fs/2} {t0+24*step+stretch_a+1n} {vcm_level}
+ {t0+25*step+stretch_a} {vcm_level} {t0+25*step+stretch_a+1n} {vcm_level+fs/2}
+ {t0+26*step+stretch_a} {vcm_level+fs/2} {t0+26*step+stretch_a+1n} {vcm_level-fs/2})
rinp inp_source inp 50
vinn inn_source 0 pwl(0 {vcm_level}
+ {t0+8*step} {vcm_level} {t0+8*step+1n} {vcm_level-fs/2}
+ {t0+9*step} {vcm_level-fs/2} {t0+9*step+1n} {vcm_level+fs/2}
+ {t0+12*step} {vcm_level+fs/2} {t0+12*step+1n} {vcm_level}
+ {t0+13*step} {vcm_level} {t0+13*step+1n} {vcm_level-fs/2}
+ {t0+14*step} {vcm_level-fs/2} {t0+14*step+1n} {vcm_level+fs/2}
+ {t0+17*step} {vcm_level+fs/2} {t0+17*step+1n} {vcm_level-over/2}
+ {t0+18*step} {vcm_level-over/2} {t0+18*step+1n} {vcm_level-mid/2}
+ {t0+21*step} {vcm_level-mid/2} {t0+21*step+1n} {vcm_level}
+ {t0+22*step} {vcm_level} {t0+22*step+1n} {vcm_level-fs/2}
+ {t0+23*step} {vcm_level-fs/2} {t0+23*step+1n} {vcm_level+fs/2}
+ {t0+24*step+stretch_a} {vcm_level+fs/2} {t0+24*step+stretch_a+1n} {vcm_level}
+ {t0+25*step+stretch_a} {vcm_level} {t0+25*step+stretch_a+1n} {vcm_level-fs/2}
+ {t0+26*step+stretch_a} {vcm_level-fs/2} {t0+26*step+stretch_a+1n} {vcm_level+fs/2})
rinn inn_source inn 50

.tran 10n {t0+28*step+stretch_a+stretch_b-40n} 0 {tstep_max}

.control
save v(outp) v(outn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(inp_source) v(inn_source) v(vdd) v(vcm)
save v(xdut.f1e) v(xdut.f2e)
run
set wr_vecnames
set wr_singlescale
wrdata settle.txt v(outp) v(outn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(inp_source) v(inn_source) v(vdd)
+ v(vcm) v(xdut.f1e) v(xdut.f2e)
* CPU time of the run, for the table of bench times
rusage time
quit
.endc
.end

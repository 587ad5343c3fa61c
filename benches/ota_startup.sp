* ota start-up from a 1 us supply ramp with the clocks running
.option method=gear reltol=1e-4

* supply and vcm ramp together over 1 us
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcmsrc vcm_source 0 pwl(0 0 1u 0.6)
Rcm vcm_source vcm 1k

* The bias network cannot pull the pin below vss, so its 10 uA fades out near 0 V.
Bibias ibias 0 I = 10u*tanh(max(v(ibias), 0)/0.05)

* clocks follow the supply: f1 high 2.8..100.8 ns, f2 high 102.8..200.8 ns
Vf1 f1_unit 0 pulse(0 1 2.7n 100p 100p 97.9n 200n)
Vf2 f2_unit 0 pulse(1 0 0.7n 100p 100p 101.9n 200n)
Bf1 f1_drive 0 V = v(vdd)*v(f1_unit)
Bf1b f1b_drive 0 V = v(vdd)*(1 - v(f1_unit))
Bf2 f2_drive 0 V = v(vdd)*v(f2_unit)
Bf2b f2b_drive 0 V = v(vdd)*(1 - v(f2_unit))
Rf1 f1_drive f1 200
Rf1b f1b_drive f1b 200
Rf2 f2_drive f2 200
Rf2b f2b_drive f2b 200

* OTA reset from 0.2 ns, before f1 or f2 falls as in the stage, until 0.2 ns after the other has risen
Vreset_unit reset_unit 0 pulse(0 1 0.1n 100p 100p 2.8n 100n)
Breset reset 0 V = v(vdd)*v(reset_unit)
Bresetb resetb 0 V = v(vdd)*(1 - v(reset_unit))

xdut vdd 0 inp inn outp outn outp outn vcm ibias f1 f1b f2 f2b reset resetb ota

* amplify network, side a feeds back from outp to inn
Xswitcha inn vdd sum_a 0 sg13_lv_nmos w=4u l=0.13u
XCsa sum_a cs_bottom cap_cmim w=9.2e-6 l=9.2e-6 m=12
XCfa sum_a outp cap_cmim w=9.2e-6 l=9.2e-6 m=3
XCpa sum_a 0 cparasitic C=50f
Xswitchb inp vdd sum_b 0 sg13_lv_nmos w=4u l=0.13u
XCsb sum_b cs_bottom cap_cmim w=9.2e-6 l=9.2e-6 m=12
XCfb sum_b outn cap_cmim w=9.2e-6 l=9.2e-6 m=3
XCpb sum_b 0 cparasitic C=50f
Vcs cs_bottom 0 pwl(0 0 1u 0.6)

* The summing nodes are reset to 0.25 V while f2 is high, as the sampling phase of the
* stage does, and amplify while f1 is high.
Vreset reset_level 0 0.25
Xreseta sum_a f2 reset_level 0 sg13_lv_nmos w=4u l=0.13u
Xresetb sum_b f2 reset_level 0 sg13_lv_nmos w=4u l=0.13u
Rsuma sum_a reset_level 1G
Rsumb sum_b reset_level 1G

* next-stage load
XCloadp outp 0 cap_cmim w=33e-6 l=33e-6 m=1
XCloadn outn 0 cap_cmim w=33e-6 l=33e-6 m=1

.tran 1n 3.6u
.control
save outp outn vcm_source
run
let vc = (v(outp) + v(outn))/2
let cm_error = abs(vc - v(vcm_source))
* Read at the end of an amplify phase, as the next stage takes it. A maximum over a window would take the kick of
* the boosted reset switches in the non-overlap (up to 42 mV at typical), which the CMFB removes within the phase.
meas tran cm_late find cm_error at=2.5005u
meas tran cm_late_end find cm_error at=3.5005u
let cm_error_mv = cm_late*1e3
let cm_error_end_mv = cm_late_end*1e3
echo "cm_error_mv = $&cm_error_mv"
echo "cm_error_after_ramp_mv = $&cm_error_end_mv"
.endc
.end

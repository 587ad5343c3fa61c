* ota settling of a full-scale differential step in the amplify configuration
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7

* supplies, bias and reference
Vdd vdd 0 {vdd}
Ibias ibias 0 10u
Vcmsrc vcm_source 0 0.6
Rcm vcm_source vcm 1k

* CMFB clocks, 200 ns period: f1 high 2.8..100.8 ns, f2 high 102.8..200.8 ns
Vf1 f1_drive 0 pulse(0 {vdd} 2.7n 100p 100p 97.9n 200n)
Vf1b f1b_drive 0 pulse({vdd} 0 2.7n 100p 100p 97.9n 200n)
Vf2 f2_drive 0 pulse({vdd} 0 0.7n 100p 100p 101.9n 200n)
Vf2b f2b_drive 0 pulse(0 {vdd} 0.7n 100p 100p 101.9n 200n)
Rf1 f1_drive f1 200
Rf1b f1b_drive f1b 200
Rf2 f2_drive f2 200
Rf2b f2b_drive f2b 200

* The OTA reset stays off: the step starts from the held -0.5 V, twice the step that follows a reset.
Vreset reset 0 0
Vresetb resetb 0 {vdd}

xdut vdd 0 inp inn outp outn outp outn vcm ibias f1 f1b f2 f2b reset resetb ota

* amplify network, side a feeds back from outp to inn
Xswitcha inn vdd sum_a 0 sg13_lv_nmos w=4u l=0.13u
XCsa sum_a cs_a cap_cmim w=9.2e-6 l=9.2e-6 m=12
XCfa sum_a outp cap_cmim w=9.2e-6 l=9.2e-6 m=3
XCpa sum_a 0 cparasitic C=50f
Xswitchb inp vdd sum_b 0 sg13_lv_nmos w=4u l=0.13u
XCsb sum_b cs_b cap_cmim w=9.2e-6 l=9.2e-6 m=12
XCfb sum_b outn cap_cmim w=9.2e-6 l=9.2e-6 m=3
XCpb sum_b 0 cparasitic C=50f

* next-stage load
XCloadp outp 0 cap_cmim w=33e-6 l=33e-6 m=1
XCloadn outn 0 cap_cmim w=33e-6 l=33e-6 m=1

* Cs bottom plates step by -+0.125 V at the start of the amplify phase, so the
* differential output moves from -0.5 V to +0.5 V
Vcsa cs_a 0 pwl(0 0.6 2.8n 0.6 2.9n 0.475)
Vcsb cs_b 0 pwl(0 0.6 2.8n 0.6 2.9n 0.725)

* The starting state (outputs at -0.5 V differential, inputs at 0.25 V) is set by hold
* paths across Cf and the sensing CMFB set. They open at 0.5 ns and leave the summing
* nodes floating as in the stage.
Vholda hold_a sum_a 0.1
Sholda hold_a outp release 0 hold_switch
Vholdb hold_b sum_b 0.6
Sholdb hold_b outn release 0 hold_switch
Bhold1p hold_1p xdut.cm1_bottom_p V = v(vcm) - v(xdut.cm_reference)
Shold1p hold_1p xdut.cm1_top_p release 0 hold_switch
Bhold1n hold_1n xdut.cm1_bottom_n V = v(vcm) - v(xdut.cm_reference)
Shold1n hold_1n xdut.cm1_top_n release 0 hold_switch
Vanchor anchor 0 0.25
Sanchora inn anchor release 0 hold_switch
Sanchorb inp anchor release 0 hold_switch
Vrelease release 0 pwl(0 1 0.4n 1 0.5n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=10meg roff=1e16

.tran 20p 200n
.control
save outp outn
run
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2
meas tran start_diff find vd at=2.7n
meas tran start_cm find vc at=2.7n
meas tran settled find vd at=92.8n
meas tran end_of_phase find vd at=100.5n
meas tran final find vd at=198n
meas tran cm_end find vc at=100.5n
let settle_error_uv = abs(settled - final)*1e6
let phase_end_error_mv = abs(end_of_phase - final)*1e3
let step_v = final - start_diff
let cm_error_mv = abs(cm_end - 0.6)*1e3
let outside = (abs(vd - final) gt 0.5e-3) * (time lt 100.5n)
let settle_time_ns = vecmax(time*outside)*1e9 - 2.8
if abs(start_diff + 0.5) < 5e-3 & abs(start_cm - 0.6) < 5e-3
  echo "step_v = $&step_v"
  echo "settle_error_uv = $&settle_error_uv"
  echo "settle_time_ns = $&settle_time_ns"
  echo "phase_end_error_mv = $&phase_end_error_mv"
  echo "out_cm_error_mv = $&cm_error_mv"
else
  echo "starting state off by more than 5 mV: no figures printed"
end
.endc
.end

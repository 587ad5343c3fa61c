* core ota amplify-loop ac bench: the OTA of the drawn core in its own amplify network, arrays idle
.param vdiff=0
.option method=gear reltol=1e-4

* supplies, bias and reference
Vdd vdd 0 {vdd}
Ibias ibias 0 10u
Vcmsrc vcm_source 0 0.6
Rcm vcm_source vcm 1k
Vcs cs_bottom 0 0.6

* clocks held with f2 high, so set 1 senses
Rf1 f1 0 100
Rf1b f1b vdd 100
Rf2 f2 vdd 100
Rf2b f2b 0 100
Rreset reset 0 100
Rresetb resetb vdd 100

* arrays idle: every bottom-plate switch open, channel a's top plates on the summing-node pins and
* its feedback plates on the output pins, channel b's plates at vcmi, all of them held by sources
Vvrefp vrefp 0 0.7875
Vvrefn vrefn 0 0.4125
Vvcmi vcmi 0 0.35
Vbottom bottom_level 0 0.6
Vsum sum_level 0 0.35
Vresidue residue_level 0 0.6
Rf1e f1e 0 100
Rf2e f2e vdd 100
Req eq 0 100

xdut vdd 0 vrefp vrefn vcmi vcm ibias f1 f1b f2 f2b f1e f2e eq
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0
+ bottom_level bottom_level bottom_level bottom_level bottom_level bottom_level
+ bottom_level bottom_level bottom_level bottom_level bottom_level bottom_level
+ bottom_level bottom_level bottom_level bottom_level bottom_level bottom_level
+ bottom_level bottom_level bottom_level bottom_level bottom_level bottom_level
+ sum_level sum_level residue_level residue_level
+ inp inn outp outn outp outn reset resetb core

* loop break at the ota inputs, voltage and current injection
Vbreaka inn break_a dc 0 ac 0
Ibreaka 0 inn dc 0 ac 0
Vbreakb inp break_b dc 0 ac 0
Ibreakb 0 inp dc 0 ac 0

* amplify network, side a feeds back from outp to inn
Xswitcha break_a vdd sum_a 0 sg13_lv_nmos w=4u l=0.13u
XCsa sum_a cs_bottom cap_cmim w=9.2e-6 l=9.2e-6 m=12
XCfa sum_a outp cap_cmim w=9.2e-6 l=9.2e-6 m=3
XCpa sum_a 0 cparasitic C=50f
Xswitchb break_b vdd sum_b 0 sg13_lv_nmos w=4u l=0.13u
XCsb sum_b cs_bottom cap_cmim w=9.2e-6 l=9.2e-6 m=12
XCfb sum_b outn cap_cmim w=9.2e-6 l=9.2e-6 m=3
XCpb sum_b 0 cparasitic C=50f

* next-stage load
XCloadp outp 0 cap_cmim w=33e-6 l=33e-6 m=1
XCloadn outn 0 cap_cmim w=33e-6 l=33e-6 m=1

* dc paths across Cf, set for 0.25 V at the inputs and vdiff at the outputs
* The models carry gate tunnelling (about 0.4 nA out of each input at fast, tens of
* pA at the control node), which would move a node held through 1 Tohm by volts. Every
* holding path is therefore 10 Mohm, with its pole below 100 kHz, far under the crossings.
Vholda hold_a sum_a {0.35+vdiff/2}
Rholda hold_a outp 10meg
Vholdb hold_b sum_b {0.35-vdiff/2}
Rholdb hold_b outn 10meg

* dc paths across the sensing set, at vcm minus the control reference
Bhold1p hold_1p xdut.xota.cm1_bottom_p V = v(vcm) - v(xdut.xota.cm_reference)
Rhold1p hold_1p xdut.xota.cm1_top_p 10meg
Bhold1n hold_1n xdut.xota.cm1_bottom_n V = v(vcm) - v(xdut.xota.cm_reference)
Rhold1n hold_1n xdut.xota.cm1_top_n 10meg

* The hold paths alone also admit a state with both outputs at vdd, the input switches
* open and the inputs pulled up by gate leakage. Weak paths from the ota inputs to 0.25 V
* remove that state and carry almost no current at the intended operating point.
Vanchor anchor 0 0.25
Ranchora inn anchor 10meg
Ranchorb inp anchor 10meg

* common-mode break: the control node or the outputs are forced through 1 F, switched in
* only for their own runs
Vcmtest cm_test 0 dc 0 ac 0
Cforcectl cm_test xdut.xota.cm_control 1e-21
Vouttest out_test 0 dc 0 ac 0
Cforcep out_test outp 1e-21
Cforcen out_test outn 1e-21

.control
save inp inn break_a break_b outp outn ibias vdd xdut.xota.tail xdut.xota.cm_control vdd#branch vbreaka#branch vbreakb#branch
foreach target 0 0.5 -0.5
  alterparam vdiff = $target
  reset
  op
  let out_cm = (v(outp) + v(outn))/2
  let out_diff = v(outp) - v(outn)
  let in_cm = (v(inp) + v(inn))/2
  let supply_ua = -i(vdd)*1e6
  let power_mw = -i(vdd)*v(vdd)*1e3
  let tail_headroom = v(vdd) - v(xdut.xota.tail)
  let ibias_pin = v(ibias)
  let cm_error = abs(out_cm - 0.6)
  let diff_error = abs(out_diff - $target)
  set opplot = $curplot

  * differential loop, voltage injection
  alter @Vbreaka[acmag] = 1
  alter @Vbreakb[acmag] = -1
  ac dec 40 10 2e9
  let tv = -(v(break_a) - v(break_b))/(v(inn) - v(inp))
  let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
  set vplot = $curplot
  alter @Vbreaka[acmag] = 0
  alter @Vbreakb[acmag] = 0

  * differential loop, current injection
  alter @Ibreaka[acmag] = 1
  alter @Ibreakb[acmag] = -1
  ac dec 40 10 2e9
  let ir = i(Vbreaka) - i(Vbreakb)
  let ti = ir/(2 - ir)
  set iplot = $curplot
  alter @Ibreaka[acmag] = 0
  alter @Ibreakb[acmag] = 0

  * common-mode loop, control node forced
  alter @Vcmtest[acmag] = 1
  alter Cforcectl = 1
  ac dec 40 10 2e9
  let h1 = (v(outp) + v(outn))/2
  set cplot = $curplot
  alter @Vcmtest[acmag] = 0
  alter Cforcectl = 1e-21

  * common-mode loop, outputs forced
  alter @Vouttest[acmag] = 1
  alter Cforcep = 1
  alter Cforcen = 1
  ac dec 40 10 2e9
  alter @Vouttest[acmag] = 0
  alter Cforcep = 1e-21
  alter Cforcen = 1e-21
  let h2 = v(xdut.xota.cm_control)
  let tv = {$vplot}.tv
  let ti = {$iplot}.ti
  let gain = {$vplot}.gain
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  let tcm = -{$cplot}.h1*h2
  let tcmdb = db(tcm)
  let tcmph = 180/pi*cph(tcm)
  let fr = real(frequency)

  * crossings by linear interpolation
  let n = length(fr)
  let k = 0
  let fc = 0
  let pm = 0
  let fccm = 0
  let pmcm = 0
  while k < n - 1
    if tdb[k] >= 0 & tdb[k+1] < 0
      let fc = fr[k] + (fr[k+1] - fr[k])*tdb[k]/(tdb[k] - tdb[k+1])
      let pm = 180 + tph[k] + (tph[k+1] - tph[k])*tdb[k]/(tdb[k] - tdb[k+1])
    end
    if tcmdb[k] >= 0 & tcmdb[k+1] < 0
      let fccm = fr[k] + (fr[k+1] - fr[k])*tcmdb[k]/(tcmdb[k] - tcmdb[k+1])
      let pmcm = 180 + tcmph[k] + (tcmph[k+1] - tcmph[k])*tcmdb[k]/(tcmdb[k] - tcmdb[k+1])
    end
    let k = k + 1
  end
  let gain_db = db(gain[0])
  let k = 0
  while fr[k] < 1e6
    let k = k + 1
  end
  let beta = abs(tloop[k]/gain[k])
  let fc_mhz = fc/1e6
  let fccm_mhz = fccm/1e6
  let cm_error = {$opplot}.cm_error
  let diff_error = {$opplot}.diff_error
  let out_cm = {$opplot}.out_cm
  let in_cm = {$opplot}.in_cm
  let out_diff = {$opplot}.out_diff
  let supply_ua = {$opplot}.supply_ua
  let power_mw = {$opplot}.power_mw
  let tail_headroom = {$opplot}.tail_headroom
  let ibias_pin = {$opplot}.ibias_pin
  if cm_error < 5e-3 & diff_error < 5e-3
    if $target = 0
      echo "out_cm_v = $&out_cm"
      echo "out_diff_v = $&out_diff"
      echo "in_cm_v = $&in_cm"
      echo "supply_current_ua = $&supply_ua"
      echo "power_mw = $&power_mw"
      echo "tail_headroom_v = $&tail_headroom"
      echo "ibias_pin_v = $&ibias_pin"
      echo "dc_gain_db = $&gain_db"
      echo "loop_crossing_mhz = $&fc_mhz"
      echo "phase_margin_deg = $&pm"
      echo "feedback_factor = $&beta"
      echo "cm_crossing_mhz = $&fccm_mhz"
      echo "cm_phase_margin_deg = $&pmcm"
    end
    if $target = 0.5
      echo "out_diff_swing_high_v = $&out_diff"
      echo "dc_gain_swing_high_db = $&gain_db"
      echo "phase_margin_swing_high_deg = $&pm"
    end
    if $target = -0.5
      echo "out_diff_swing_low_v = $&out_diff"
      echo "dc_gain_swing_low_db = $&gain_db"
      echo "phase_margin_swing_low_deg = $&pm"
    end
  else
    echo "operating point off by more than 5 mV: no margins printed"
    print out_cm out_diff in_cm
  end
end
* CPU time of the run, for the table of bench times
rusage time
.endc
.end

* loop: differential and common-mode loop gain of the OTA in channel a's amplify configuration

.include amplify.spice

.control
save outp outn sum_p sum_n ota_inp ota_inn ota_outp ota_outn vcm vdd xdut.xcore.xota.tail
save vbreakp#branch vbreakn#branch vcmbreakp#branch vcmbreakn#branch

* Levels of the stage in operation, late in channel a's ninth amplify phase, with the harness's 1 ns largest step.
* In the fourth the output common mode at fast was still 34 to 93 mV high from start-up.
tran 10n 2u 0 1n
let input_common = (v(sum_p) + v(sum_n))/2
let output_common = (v(outp) + v(outn))/2
meas tran input_cm_tran avg input_common from=1950n to=1995n
meas tran output_cm_tran avg output_common from=1950n to=1995n
let held = output_cm_tran - input_cm_tran
set input_level = "$&input_cm_tran"
set output_level = "$&output_cm_tran"
set held_level = "$&held"
alterparam cf_level = $&held
alterparam input_cm = $&input_cm_tran
alterparam hold_r = 10k
alterparam clock_pulses = 4
alterparam supply_start = 1
reset
* Straight to the transient method, with every source ramped up over 100 ns in steps of at most 5 ns (with
* 10 ns it stopped at fast with 'timestep too small' at ibias). It is set after reset, which restores the
* defaults, and every later analysis finds its operating point again this way: Newton and gmin stepping found
* another state of the held circuit.
optran 0 0 0 5n 3u 100n

* operating point at mid-swing
op
let out_cm = (v(outp) + v(outn))/2
let out_diff_mv = (v(outp) - v(outn))*1e3
let in_cm = (v(ota_inp) + v(ota_inn))/2
let tail = v(vdd) - v(xdut.xcore.xota.tail)
* The CMFB has no integrator, so in operation the output common mode sits a few mV from vcm (4.6 mV at fast for
* the OTA alone). The held circuit is therefore checked against the transient's own level, as the input is.
let ok = (abs(out_cm - $output_level) lt 5e-3) and (abs(out_diff_mv) lt 5) and (abs(in_cm - $input_level) lt 5e-3)
set op_ok = "$&ok"
echo "output_cm_v = $&out_cm"
echo "output_diff_mv = $&out_diff_mv"
echo "input_cm_v = $&in_cm"
echo "output_cm_tran_v = $output_level"
echo "input_cm_tran_v = $input_level"
echo "tail_headroom_v = $&tail"

* differential loop, voltage injection
alter @vbreakp[acmag] = 1
alter @vbreakn[acmag] = -1
ac dec 40 10 2e9
let tv = -(v(sum_p) - v(sum_n))/(v(ota_inn) - v(ota_inp))
let gain = (v(outp) - v(outn))/(v(ota_inp) - v(ota_inn))
set dvplot = $curplot
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0

* differential loop, current injection
alter @ibreakp[acmag] = 1
alter @ibreakn[acmag] = -1
ac dec 40 10 2e9
let ir = i(vbreakp) - i(vbreakn)
let ti = ir/(2 - ir)
set diplot = $curplot
alter @ibreakp[acmag] = 0
alter @ibreakn[acmag] = 0

* common-mode loop, voltage injection
alter @vcmbreakp[acmag] = 1
alter @vcmbreakn[acmag] = 1
ac dec 40 10 2e9
let tv = -(v(ota_outp) + v(ota_outn))/(v(outp) + v(outn))
set cvplot = $curplot
alter @vcmbreakp[acmag] = 0
alter @vcmbreakn[acmag] = 0

* common-mode loop, current injection
alter @icmbreakp[acmag] = 1
alter @icmbreakn[acmag] = 1
ac dec 40 10 2e9
let ir = i(vcmbreakp) + i(vcmbreakn)
let ti = ir/(2 - ir)
set ciplot = $curplot
alter @icmbreakp[acmag] = 0
alter @icmbreakn[acmag] = 0

* Tian's combination of the two injections
let tdm = ({$dvplot}.tv*{$diplot}.ti - 1)/({$dvplot}.tv + {$diplot}.ti + 2)
let tcm = ({$cvplot}.tv*{$ciplot}.ti - 1)/({$cvplot}.tv + {$ciplot}.ti + 2)
let tdmdb = db(tdm)
let tcmdb = db(tcm)

* Phases are referred to the frequency where each loop gain peaks below its crossing, where a stable loop's gain
* must be positive and nearly real, and only whole turns are removed there. The lowest frequency will not do:
* leakage conductance at the summing nodes makes the differential loop gain fall below about 1 kHz, with up to
* 90 degrees of phase at 10 Hz.
let tdmph = 180/pi*cph(tdm)
let tcmph = 180/pi*cph(tcm)
let fr = real(frequency)
let n = length(fr)
let k = 0
let kdm = 0
let kcm = 0
let fc = 0
let pm = 0
let fccm = 0
let pmcm = 0
while k < n - 1
  if tdmdb[k] > tdmdb[kdm] & fc = 0
    let kdm = k
  end
  if tcmdb[k] > tcmdb[kcm] & fccm = 0
    let kcm = k
  end
  if tdmdb[k] >= 0 & tdmdb[k+1] < 0
    let fc = fr[k] + (fr[k+1] - fr[k])*tdmdb[k]/(tdmdb[k] - tdmdb[k+1])
  end
  if tcmdb[k] >= 0 & tcmdb[k+1] < 0
    let fccm = fr[k] + (fr[k+1] - fr[k])*tcmdb[k]/(tcmdb[k] - tcmdb[k+1])
  end
  let k = k + 1
end
let tdmph = tdmph - 360*floor(tdmph[kdm]/360 + 0.5)
let tcmph = tcmph - 360*floor(tcmph[kcm]/360 + 0.5)
let dm_real = (real(tdm[kdm]) gt 0) and (abs(tdmph[kdm]) lt 20)
* The second cut's common-mode loop has one dominant pole, so at its peak its gain must be positive and nearly
* real, as the differential loop's is.
let cm_real = (real(tcm[kcm]) gt 0) and (abs(tcmph[kcm]) lt 20)

* phase at the last crossing of 0 dB downwards, by linear interpolation
let k = 0
while k < n - 1
  if tdmdb[k] >= 0 & tdmdb[k+1] < 0
    let pm = 180 + tdmph[k] + (tdmph[k+1] - tdmph[k])*tdmdb[k]/(tdmdb[k] - tdmdb[k+1])
  end
  if tcmdb[k] >= 0 & tcmdb[k+1] < 0
    let pmcm = 180 + tcmph[k] + (tcmph[k+1] - tcmph[k])*tcmdb[k]/(tcmdb[k] - tcmdb[k+1])
  end
  let k = k + 1
end
* The common-mode phase is taken modulo one turn at the crossing. Should the gain pass the negative real axis
* below the crossing, as the first cut's loop with two integrators did, the smallest gain there is the margin
* against a gain drop, because such a loop is only conditionally stable.
let pmcm = pmcm - 360*floor((pmcm + 180)/360)
let cmgm = 1000
let k = kcm
while k < n - 1
  if fr[k+1] < fccm & real(tcm[k]) lt 0 & (imag(tcm[k])*imag(tcm[k+1]) le 0)
    if tcmdb[k] < cmgm
      let cmgm = tcmdb[k]
    end
  end
  let k = k + 1
end
let gain_db = db({$dvplot}.gain[0])
let fc_mhz = fc/1e6
let fccm_mhz = fccm/1e6
let fdm_peak = fr[kdm]
let fcm_peak = fr[kcm]
let tdm_peak = tdm[kdm]
let tcm_peak = tcm[kcm]
let tdmph_peak = tdmph[kdm]
let tcmph_peak = tcmph[kcm]
echo "differential loop gain at its peak ($&fdm_peak Hz): $&tdm_peak, $&tdmph_peak deg"
echo "common-mode loop gain at its peak ($&fcm_peak Hz): $&tcm_peak, $&tcmph_peak deg"
set dm_ok = "$&dm_real"
set cm_ok = "$&cm_real"
if $op_ok
  echo "dc_gain_db = $&gain_db"
  if $dm_ok
    if fc > 0
      echo "loop_crossing_mhz = $&fc_mhz"
      echo "phase_margin_deg = $&pm"
    else
      echo "the differential loop gain never crosses 0 dB: no margin printed"
    end
  else
    echo "the differential loop gain is not positive and nearly real at its peak: no margin printed"
  end
  if $cm_ok
    if fccm > 0
      echo "cm_crossing_mhz = $&fccm_mhz"
      echo "cm_phase_margin_deg = $&pmcm"
      if cmgm < 999
        echo "cm_low_gain_margin_db = $&cmgm"
      end
    else
      echo "the common-mode loop gain never crosses 0 dB: no margin printed"
    end
  else
    echo "the common-mode loop gain is not positive and nearly real at its peak: no margin printed"
  end
else
  echo "operating point more than 5 mV off: no margin printed"
end

* swing edges, each output 0.25 V from the common mode; -1000 marks an edge that was not reached
set gain_high = -1000
set gain_low = -1000
foreach target 0.5 -0.5
  let hold_p = $held_level + $target/2
  let hold_n = $held_level - $target/2
  alter vholdfp = $&hold_p
  alter vholdfn = $&hold_n
  op
  let edge_off = abs(v(outp) - v(outn) - $target)
  set edge_level = "$&edge_off"
  alter @vbreakp[acmag] = 1
  alter @vbreakn[acmag] = -1
  ac dec 10 10 1k
  alter @vbreakp[acmag] = 0
  alter @vbreakn[acmag] = 0
  let edge_db = db((v(outp) - v(outn))/(v(ota_inp) - v(ota_inn)))
  let edge_db_low = edge_db[0]
  echo "gain at $target V differential: $&edge_db_low dB, output $edge_level V off"
  if $edge_level < 5e-3
    if $target > 0
      set gain_high = "$&edge_db_low"
    else
      set gain_low = "$&edge_db_low"
    end
  end
end
let edge_lowest = $gain_high
if $gain_low < $gain_high
  let edge_lowest = $gain_low
end
if edge_lowest > -999
  echo "dc_gain_edge_db = $&edge_lowest"
else
  echo "an output was more than 5 mV from its edge level: no edge gain printed"
end
* CPU time of the run, for the table of bench times
rusage time
quit
.endc
.end

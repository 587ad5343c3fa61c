* loop: differential and common-mode loop gain of the OTA in channel a's amplify configuration

.include amplify.spice

* Common-mode loop by two ac current injections with the loop closed: into the CMFB control node, where the
* output common mode over the control node's voltage is the forward path h1, and into both outputs, where the
* control node's voltage over the output common mode is the sensing path h2. Each path is the only one between
* its two nodes, so the loop gain is -h1 h2. The sources carry no DC, so every analysis has the same operating
* point; forcing the nodes through 1 F instead made the transient operating point method fail.
icmtest 0 xdut.xota.cm_control dc 0 ac 0
iouttestp 0 outp dc 0 ac 0
iouttestn 0 outn dc 0 ac 0


.control
save outp outn sum_p sum_n ota_inp ota_inn vcm vdd xdut.xota.tail xdut.xota.cm_control vbreakp#branch vbreakn#branch

* levels of the stage in operation, late in channel a's fourth amplify phase
tran 10n 1u
let input_common = (v(sum_p) + v(sum_n))/2
let output_common = (v(outp) + v(outn))/2
meas tran input_cm_tran avg input_common from=950n to=995n
meas tran output_cm_tran avg output_common from=950n to=995n
let held = output_cm_tran - input_cm_tran
set input_level = "$&input_cm_tran"
set held_level = "$&held"
alterparam cf_level = $&held
alterparam input_cm = $&input_cm_tran
alterparam hold_r = 1meg
alterparam clock_pulses = 4
alterparam supply_start = 1
reset
* straight to the transient method, with every source ramped up over 100 ns. It is set after reset, which
* restores the defaults.
optran 0 0 0 10n 3u 100n

* mid-swing: operating point, loop gain by voltage and current injection, common-mode loop
op
let out_cm = (v(outp) + v(outn))/2
let out_diff_mv = (v(outp) - v(outn))*1e3
let in_cm = (v(ota_inp) + v(ota_inn))/2
let tail = v(vdd) - v(xdut.xota.tail)
let ok = (abs(out_cm - v(vcm)) lt 5e-3) and (abs(out_diff_mv) lt 5) and (abs(in_cm - $input_level) lt 5e-3)
set op_ok = "$&ok"
echo "output_cm_v = $&out_cm"
echo "output_diff_mv = $&out_diff_mv"
echo "input_cm_v = $&in_cm"
echo "input_cm_tran_v = $input_level"
echo "tail_headroom_v = $&tail"
* Each later analysis finds its operating point again by the transient method: Newton and gmin stepping found
* another state of the held circuit, with the OTA's dc gain near -70 dB.

alter @vbreakp[acmag] = 1
alter @vbreakn[acmag] = -1
ac dec 40 10 2e9
let tv = -(v(sum_p) - v(sum_n))/(v(ota_inn) - v(ota_inp))
let gain = (v(outp) - v(outn))/(v(ota_inp) - v(ota_inn))
set vplot = $curplot
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0

alter @ibreakp[acmag] = 1
alter @ibreakn[acmag] = -1
ac dec 40 10 2e9
let ir = i(vbreakp) - i(vbreakn)
let ti = ir/(2 - ir)
set iplot = $curplot
alter @ibreakp[acmag] = 0
alter @ibreakn[acmag] = 0

alter @icmtest[acmag] = 1
ac dec 40 10 2e9
let h1 = ((v(outp) + v(outn))/2)/v(xdut.xota.cm_control)
set cplot = $curplot
alter @icmtest[acmag] = 0

alter @iouttestp[acmag] = 1
alter @iouttestn[acmag] = 1
ac dec 40 10 2e9
alter @iouttestp[acmag] = 0
alter @iouttestn[acmag] = 0
let h2 = v(xdut.xota.cm_control)/((v(outp) + v(outn))/2)

let tloop = ({$vplot}.tv*{$iplot}.ti - 1)/({$vplot}.tv + {$iplot}.ti + 2)
let tdb = db(tloop)
* phases from their value at the lowest frequency, where each loop gain is positive and nearly real, since the
* unwrapped phase may start at 360 degrees
let tph_unwrapped = 180/pi*cph(tloop)
let tph = tph_unwrapped - tph_unwrapped[0]
let tcm = -{$cplot}.h1*h2
let tcmdb = db(tcm)
let tcmph_unwrapped = 180/pi*cph(tcm)
let tcmph = tcmph_unwrapped - tcmph_unwrapped[0]
let dm_positive = real(tloop[0]) gt 0
let cm_positive = real(tcm[0]) gt 0
let fr = real(frequency)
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
let gain_db = db({$vplot}.gain[0])
let fc_mhz = fc/1e6
let fccm_mhz = fccm/1e6
let tloop_low = tloop[0]
let tcm_low = tcm[0]
echo "loop gain at the lowest frequency: differential $&tloop_low, common mode $&tcm_low"
set dm_ok = "$&dm_positive"
set cm_ok = "$&cm_positive"
if $op_ok
  echo "dc_gain_db = $&gain_db"
  if $dm_ok
    echo "loop_crossing_mhz = $&fc_mhz"
    echo "phase_margin_deg = $&pm"
  else
    echo "the differential loop gain has no positive real part at the lowest frequency: no margin printed"
  end
  if $cm_ok
    echo "cm_crossing_mhz = $&fccm_mhz"
    echo "cm_phase_margin_deg = $&pmcm"
  else
    echo "the common-mode loop gain has no positive real part at the lowest frequency: no margin printed"
  end
else
  echo "operating point more than 5 mV off: no margin printed"
end

* swing edges, each output 0.25 V from the common mode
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
  let edge_db = db((v(outp) - v(outn))/(v(ota_inp) - v(ota_inn)))
  let edge_db_dc = edge_db[0]
  set edge_gain = "$&edge_db_dc"
  alter @vbreakp[acmag] = 0
  alter @vbreakn[acmag] = 0
  if $edge_level < 5e-3
    if $target > 0
      echo "dc_gain_edge_high_db = $edge_gain"
    else
      echo "dc_gain_edge_low_db = $edge_gain"
    end
  else
    echo "output more than 5 mV from $target V differential: no edge gain printed"
  end
end
* CPU time of the run, for the table of bench times
rusage time
quit
.endc
.end

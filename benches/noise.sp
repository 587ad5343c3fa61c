* noise: output noise of channel a's amplify configuration by .noise, for the post's kT/C and .noise estimate

.include amplify.spice

* one unit capacitor of the array at the corner, measured by .ac for the kT/C terms
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=9.2e-6 l=9.2e-6 m=1

* A second array, on its own supplies, in the state of channel a's sampling instant: the top-plate and connect
* switches just opened, every reference switch off, the bottom plates and the feedback plate at AC ground. The
* capacitance at its top plate less 12 sampling and 3 feedback units is the summing node's parasitic.
vsensedd sense_vdd 0 dc {vdd}
vsensecmi sense_cmi 0 dc 0.2
vsensecm sense_cm 0 dc {vcm_level}
vsenseon sense_on 0 dc {vdd}
xsense sense_vdd 0 vrefp vrefn sense_cmi sense_on 0 0 sense_vdd 0 0 0
+ sense_vdd sense_vdd sense_vdd sense_vdd sense_vdd sense_vdd 0 0 0 0 0 0
+ sense_vdd sense_vdd sense_vdd sense_vdd sense_vdd sense_vdd 0 0 0 0 0 0
+ sense_vdd sense_vdd sense_vdd sense_vdd sense_vdd sense_vdd 0 0 0 0 0 0
+ sense_vdd sense_vdd sense_vdd sense_vdd sense_vdd sense_vdd 0 0 0 0 0 0
+ sense_cm sense_cm sense_cm sense_cm sense_cm sense_cm sense_cm sense_cm sense_cm sense_cm sense_cm sense_cm
+ sense_cm sense_cm sense_cm sense_cm sense_cm sense_cm sense_cm sense_cm sense_cm sense_cm sense_cm sense_cm
+ sense_cmi sense_cmi sense_cm sense_cm mdac_array
vsensetop xsense.top_ap 0 dc 0.2 ac 0
vsensefb xsense.fb_ap 0 dc 0.2

.control
save outp outn sum_p sum_n ota_inp ota_inn vcm vdd i(vunit) i(vsensetop)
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
alterparam cf_level = $&held
alterparam input_cm = $&input_cm_tran
alterparam hold_r = 10k
alterparam clock_pulses = 4
alterparam supply_start = 1
reset
* Straight to the transient method, with every source ramped up over 100 ns, in steps of at most 5 ns (with
* 10 ns it stopped at fast with 'timestep too small'). It is set after reset, which restores the defaults.
optran 0 0 0 5n 3u 100n

op
let out_cm = (v(outp) + v(outn))/2
let out_diff_mv = (v(outp) - v(outn))*1e3
let in_cm = (v(ota_inp) + v(ota_inn))/2
* The CMFB has no integrator, so the held output common mode is checked against the transient's, as in the loop
* bench.
let ok = (abs(out_cm - $output_level) lt 5e-3) and (abs(out_diff_mv) lt 5) and (abs(in_cm - $input_level) lt 5e-3)
set op_ok = "$&ok"
echo "output_cm_v = $&out_cm"
echo "output_diff_mv = $&out_diff_mv"
echo "input_cm_v = $&in_cm"
echo "output_cm_tran_v = $output_level"
echo "input_cm_tran_v = $input_level"

* unit capacitor and the summing node's parasitic
alter @vsensetop[acmag] = 1
ac lin 2 1meg 2meg
alter @vsensetop[acmag] = 0
let omega = 2*pi*real(frequency)
let unit_cap = abs(i(vunit))/omega
let summing_parasitic = abs(imag(i(vsensetop)))/omega - 15*unit_cap
set wr_vecnames
set wr_singlescale
wrdata unit_cap.txt unit_cap
wrdata summing_parasitic.txt summing_parasitic

* KLU gives wrong .noise results, so the noise analysis alone runs on the Sparse solver
if $op_ok
  alter @vinp[acmag] = 1
  option sparse
  noise v(outp,outn) vinp dec 20 10k 10g
  setplot noise1
  wrdata noise.txt onoise_spectrum
else
  echo "operating point more than 5 mV off: no noise printed"
end
* CPU time of the run, for the table of bench times
rusage time
quit
.endc
.end

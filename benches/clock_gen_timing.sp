* clock generator timing from each clock edge, lumped loads in place of the stage

vsupply vdd 0 {vdd}
vground vss 0 0
vclock clock_source 0 pulse(0 {vdd} 20n 100p 100p {100n-100p} 200n)
rclock clock_source clk 50
xclock vdd vss clk f1 f1b f2 f2b f1e f2e strobe eq phase capture reset resetb clock_gen

* Switch gates of both arrays, the load copy and the OTA, and the logic inputs. The arrays' 1.5x scaling with
* connect switches four times wider added about 130 fF to f1 and f2, 75 fF to f1b and f2b, 6 fF to f1e and f2e.
cf1 f1 0 430f
cf2 f2 0 430f
cf1b f1b 0 275f
cf2b f2b 0 275f
cf1e f1e 0 46f
cf2e f2e 0 46f
cstrobe strobe 0 80f
ceq eq 0 32f
cphase phase 0 5f
ccapture capture 0 5f
* the OTA's two boosted reset gates
creset reset 0 10f
cresetb resetb 0 25f

.option method=trap reltol=1e-4 abstol=1e-11 vntol=1e-5

.control
set noaskquit
tran 10p 530n 0 0.2n
let middle = 0.5 * v(vdd)[0]

* falling clock edge at 320 ns: channel a samples, b leaves the OTA, a starts to amplify
meas tran clock_fall when v(clk)=middle fall=1 td=300n
meas tran f1e_fall when v(f1e)=middle fall=1 td=300n
meas tran strobe_rise when v(strobe)=middle rise=1 td=300n
meas tran f1_fall when v(f1)=middle fall=1 td=300n
meas tran eq_rise when v(eq)=middle rise=1 td=300n
meas tran strobe_fall when v(strobe)=middle fall=1 td=300n
meas tran eq_fall when v(eq)=middle fall=1 td=300n
meas tran f2_rise when v(f2)=middle rise=1 td=300n
meas tran f2e_rise when v(f2e)=middle rise=1 td=300n
meas tran capture_rise when v(capture)=middle rise=1 td=300n
meas tran reset_rise when v(reset)=middle rise=1 td=300n
meas tran reset_fall when v(reset)=middle fall=1 td=300n

* rising clock edge at 420 ns: the same for the other channel
meas tran clock_rise when v(clk)=middle rise=1 td=400n
meas tran f2e_fall when v(f2e)=middle fall=1 td=400n
meas tran f2_fall when v(f2)=middle fall=1 td=400n
meas tran eq_fall_b when v(eq)=middle fall=1 td=400n
meas tran f1_rise when v(f1)=middle rise=1 td=400n
meas tran capture_rise_b when v(capture)=middle rise=1 td=400n
meas tran reset_rise_b when v(reset)=middle rise=1 td=400n
meas tran reset_fall_b when v(reset)=middle fall=1 td=400n

let value = 1e9 * (f1e_fall - clock_fall)
echo "sampling_ns = $&value"
let value = 1e9 * (strobe_rise - clock_fall)
echo "strobe_rise_ns = $&value"
let value = 1e9 * (f1_fall - clock_fall)
echo "input_open_ns = $&value"
let value = 1e9 * (strobe_fall - clock_fall)
echo "strobe_fall_ns = $&value"
let value = 1e9 * (f2_rise - clock_fall)
echo "amplify_ns = $&value"
let value = 1e9 * (f2_rise - f1_fall)
echo "non_overlap_ns = $&value"
let value = 1e9 * (f1_rise - f2_fall)
echo "non_overlap_b_ns = $&value"
let value = 1e9 * (capture_rise - f2_rise)
echo "capture_after_amplify_ns = $&value"
let value = 1e9 * (capture_rise_b - f1_rise)
echo "capture_after_amplify_b_ns = $&value"

* the summing-node short must open before either channel's connect switches close
let one = f2_rise - eq_fall
let other = f1_rise - eq_fall_b
let value = 1e9 * ((one lt other) * one + (one ge other) * other)
echo "equalise_margin_ns = $&value"

* The OTA reset starts after the sampling instant, which is also the next stage's, and ends after the new
* channel's connect switches close.
let value = 1e9 * (reset_rise - f1e_fall)
echo "reset_after_sampling_ns = $&value"
let value = 1e9 * (reset_rise_b - f2e_fall)
echo "reset_after_sampling_b_ns = $&value"
let one = reset_fall - f2_rise
let other = reset_fall_b - f1_rise
let value = 1e9 * ((one lt other) * one + (one ge other) * other)
echo "reset_after_connect_ns = $&value"
let value = 1e9 * (one - other)
echo "reset_end_mismatch_ns = $&value"
let value = 1e12 * ((f2e_fall - f1e_fall) - (clock_rise - clock_fall))
echo "skew_ps = $&value"
quit
.endc
.end

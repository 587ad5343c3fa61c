* Amplify configuration of channel a for the loop and noise benches: the stage's own cells, with the
* differential loop opened at the OTA inputs and the common-mode loop at the OTA outputs by zero-valued sources,
* and DC paths that hold each capacitive node at the level it has in operation.

* Every hold is a resistor with a DC value (hold_r) and an AC value of 1e15 ohm, so it sets the operating point
* and is open in .ac and .noise. Series inductors would do the same in theory, but ngspice's transient operating
* point method keeps the state at the end of its 3 us run, in which a 1 MH hold carries no current.
* Gate tunnelling (up to 0.4 nA an OTA input) and junction leakage (about 30 nA into each summing node) flow
* through the holds, so their DC value is kept low: 10 kohm on the latches and boost capacitors, 1 kohm across
* Cf and the CMFB set, 100 ohm for the input common mode. Hold resistors are noiseless.

* the stage with its loops opened at the OTA inputs and outputs
.subckt opened_stage vdd vss inp inn clk vrefp vrefn vcm ibias outp outn d5 d4 d3 d2 d1 d0 phase capture
+ sum_p sum_n ota_inp ota_inn ota_outp ota_outn
xclock vdd vss clk f1 f1b f2 f2b f1e f2e strobe eq phase capture reset resetb clock_gen
xfront vdd vss inp inn vrefp vrefn ibias iota vcmi f1 f1b f2 f2b strobe d5 d4 d3 d2 d1 d0
+ bot_ap5 bot_ap4 bot_ap3 bot_ap2 bot_ap1 bot_ap0 bot_an5 bot_an4 bot_an3 bot_an2 bot_an1 bot_an0
+ bot_bp5 bot_bp4 bot_bp3 bot_bp2 bot_bp1 bot_bp0 bot_bn5 bot_bn4 bot_bn3 bot_bn2 bot_bn1 bot_bn0
+ gp_ap5 gp_ap4 gp_ap3 gp_ap2 gp_ap1 gp_ap0 gn_ap5 gn_ap4 gn_ap3 gn_ap2 gn_ap1 gn_ap0
+ gp_an5 gp_an4 gp_an3 gp_an2 gp_an1 gp_an0 gn_an5 gn_an4 gn_an3 gn_an2 gn_an1 gn_an0
+ gp_bp5 gp_bp4 gp_bp3 gp_bp2 gp_bp1 gp_bp0 gn_bp5 gn_bp4 gn_bp3 gn_bp2 gn_bp1 gn_bp0
+ gp_bn5 gp_bn4 gp_bn3 gp_bn2 gp_bn1 gp_bn0 gn_bn5 gn_bn4 gn_bn3 gn_bn2 gn_bn1 gn_bn0 front_end
* the core's OTA pins sit on the break nets
xcore vdd vss vrefp vrefn vcmi vcm iota f1 f1b f2 f2b f1e f2e eq
+ gp_ap5 gp_ap4 gp_ap3 gp_ap2 gp_ap1 gp_ap0 gn_ap5 gn_ap4 gn_ap3 gn_ap2 gn_ap1 gn_ap0
+ gp_an5 gp_an4 gp_an3 gp_an2 gp_an1 gp_an0 gn_an5 gn_an4 gn_an3 gn_an2 gn_an1 gn_an0
+ gp_bp5 gp_bp4 gp_bp3 gp_bp2 gp_bp1 gp_bp0 gn_bp5 gn_bp4 gn_bp3 gn_bp2 gn_bp1 gn_bp0
+ gp_bn5 gp_bn4 gp_bn3 gp_bn2 gp_bn1 gp_bn0 gn_bn5 gn_bn4 gn_bn3 gn_bn2 gn_bn1 gn_bn0
+ bot_ap5 bot_ap4 bot_ap3 bot_ap2 bot_ap1 bot_ap0 bot_an5 bot_an4 bot_an3 bot_an2 bot_an1 bot_an0
+ bot_bp5 bot_bp4 bot_bp3 bot_bp2 bot_bp1 bot_bp0 bot_bn5 bot_bn4 bot_bn3 bot_bn2 bot_bn1 bot_bn0
+ sum_p sum_n outp outn ota_inp ota_inn ota_outp ota_outn outp outn reset resetb core
.ends opened_stage

.include harness.spice
xdut vdd 0 inp inn clk vrefp vrefn vcm ibias outp outn d5 d4 d3 d2 d1 d0 phase capture sum_p sum_n ota_inp ota_inn
+ ota_outp ota_outn opened_stage

* hold_r is 1e15 during the transient that finds the levels; the decks set 10k for .op, .ac and .noise
.param hold_r=1e15 cf_level=0.35 input_cm=0 vdiff=0

* The whole stage's operating point comes from ngspice's transient method (optran), since Newton with gmin and
* source stepping does not converge on it. That method holds each time-dependent source at its value at t = 0, so
* the clock rests low (channel a amplifies) and the benches set supply_start to 1; its own source ramp then powers
* the stage up. The clock is also limited to clock_pulses cycles, so that it ends low in any transient that does
* run its pulses.
.param clock_pulses=100000

* differential break at the OTA inputs: the p side's summing node feeds the inverting input
vbreakp ota_inn sum_p dc 0 ac 0
ibreakp 0 ota_inn dc 0 ac 0
vbreakn ota_inp sum_n dc 0 ac 0
ibreakn 0 ota_inp dc 0 ac 0

* Common-mode break at the OTA output pins, injected in common mode on both sides. The CMFB senses through its
* own pins on the arrays' side of the break, so the break sees every common-mode path.
vcmbreakp outp ota_outp dc 0 ac 0
icmbreakp 0 outp dc 0 ac 0
vcmbreakn outn ota_outn dc 0 ac 0
icmbreakn 0 outn dc 0 ac 0

* Cf of channel a holds the output level less the summing-node level
vholdfp hold_fp xdut.xcore.xarray.top_ap {cf_level+vdiff/2}
rholdfp hold_fp xdut.xcore.xarray.fb_ap {hold_r/10} ac=1e15 noisy=0
vholdfn hold_fn xdut.xcore.xarray.top_an {cf_level-vdiff/2}
rholdfn hold_fn xdut.xcore.xarray.fb_an {hold_r/10} ac=1e15 noisy=0

* The sensing CMFB set (set 1 while f2 is high) holds vcm less the control reference, plus or minus half the
* differential output. Both bottom plates meet at cm_control, so at the swing edges the charge that each cap
* held at its refresh is shared that way; holding both at the same level drove the 0.5 V between the outputs
* through the sense and control switches and loaded the outputs.
bhold1p hold_1p xdut.xcore.xota.cm1_bottom_p v=v(vcm)-v(xdut.xcore.xota.cm_reference)+(v(outp)-v(outn))/2
rhold1p hold_1p xdut.xcore.xota.cm1_top_p {hold_r/10} ac=1e15 noisy=0
bhold1n hold_1n xdut.xcore.xota.cm1_bottom_n v=v(vcm)-v(xdut.xcore.xota.cm_reference)-(v(outp)-v(outn))/2
rhold1n hold_1n xdut.xcore.xota.cm1_top_n {hold_r/10} ac=1e15 noisy=0

* The OTA inputs' common mode is held at its level in operation, which removes a second DC state with the
* outputs at vdd and the input pair off. The hold must act on the common mode alone: resistors from each input to
* that level also closed the differential loop at DC through a divider of 1/11, and left the outputs at the swing
* edges 5.6 mV short at slow. So the current through an AC-open resistor from the sensed common mode to the
* level is fed back in halves into both inputs, and nothing of it remains in .ac and .noise.
* The current is sensed across 1 ohm and fed back by VCCSs, because current-controlled sources here made the
* level-finding transient many times slower.
banchor anchor_sense 0 v=(v(ota_inp)+v(ota_inn))/2
vanchor anchor 0 {input_cm}
ranchor anchor_sense anchor_drop {hold_r/100} ac=1e15 noisy=0
ranchorsense anchor_drop anchor 1 noisy=0
ganchorp ota_inn 0 anchor_drop anchor 0.5
ganchorn ota_inp 0 anchor_drop anchor 0.5

* channel a's decision latches hold code 3; their storage nodes float in a DC solution
rcode5 xdut.xfront.xcontrol.x_a[5] vdd {hold_r} ac=1e15 noisy=0
rcode4 xdut.xfront.xcontrol.x_a[4] vdd {hold_r} ac=1e15 noisy=0
rcode3 xdut.xfront.xcontrol.x_a[3] vdd {hold_r} ac=1e15 noisy=0
rcode2 xdut.xfront.xcontrol.x_a[2] 0 {hold_r} ac=1e15 noisy=0
rcode1 xdut.xfront.xcontrol.x_a[1] 0 {hold_r} ac=1e15 noisy=0
rcode0 xdut.xfront.xcontrol.x_a[0] 0 {hold_r} ac=1e15 noisy=0

* the switches that sample (channel b and the load copy's channel a) keep their boost capacitors at vdd
vboostbp boost_bp xdut.xfront.xswbp.boost_bottom dc {vdd}
rboostbp boost_bp xdut.xfront.xswbp.boost_top {hold_r} ac=1e15 noisy=0
vboostbn boost_bn xdut.xfront.xswbn.boost_bottom dc {vdd}
rboostbn boost_bn xdut.xfront.xswbn.boost_top {hold_r} ac=1e15 noisy=0
vboostlp boost_lp xload.xfront.xswap.boost_bottom dc {vdd}
rboostlp boost_lp xload.xfront.xswap.boost_top {hold_r} ac=1e15 noisy=0
vboostln boost_ln xload.xfront.xswan.boost_bottom dc {vdd}
rboostln boost_ln xload.xfront.xswan.boost_top {hold_r} ac=1e15 noisy=0

* zero differential input at vcm; the clock rests low, so that f2 is high and channel a amplifies
vinp inp_source 0 dc {vcm_level} ac 0 pwl(0 {supply_start*vcm_level} {tramp} {vcm_level})
rinp inp_source inp 50
vinn inn_source 0 dc {vcm_level} pwl(0 {supply_start*vcm_level} {tramp} {vcm_level})
rinn inn_source inn 50
vclock clock_source 0 pulse(0 {vdd} {tclock} 100p 100p {period/2-100p} {period} {clock_pulses})

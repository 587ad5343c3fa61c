* ota CMFB transmission gates: on-resistance over the signal range
Vdd vdd 0 {vdd}
Ibias ibias 0 10u
Vcm vcm 0 0.6

* clocks, changed between sweeps
Vf1 f1 0 0
Vf1b f1b 0 {vdd}
Vf2 f2 0 {vdd}
Vf2b f2b 0 0
Vreset reset 0 0
Vresetb resetb 0 {vdd}

Vinp inp 0 0.25
Vinn inn 0 0.25
xdut vdd 0 inp inn outp outn outp outn vcm ibias f1 f1b f2 f2b reset resetb ota

* outputs and the control node are forced, 1 uA is pushed into one plate of set 1
Vout outp 0 0.6
Voutn outn 0 0.6
Vctl xdut.cm_control 0 0.6
Itop 0 xdut.cm1_top_p 1u
Ibottom 0 xdut.cm1_bottom_p 1u

.control
* set 1 sensing: output gate and control gate
dc Vout 0.35 0.85 0.01
let r_sense = (v(xdut.cm1_top_p) - v(outp))/1u
let sense_kohm = vecmax(r_sense)/1e3
echo "sense_switch_max_kohm = $&sense_kohm"
dc Vctl 0.3 0.9 0.01
let r_ctrl = (v(xdut.cm1_bottom_p) - v(xdut.cm_control))/1u
let ctrl_kohm = vecmax(r_ctrl)/1e3
echo "control_switch_max_kohm = $&ctrl_kohm"
let supply = v(vdd)[0]

* set 1 refreshing: vcm gate and reference gate
alter Vf1 dc = $&supply
alter Vf1b dc = 0
alter Vf2 dc = 0
alter Vf2b dc = $&supply
dc Vcm 0.35 0.85 0.01
let r_vcm = (v(xdut.cm1_top_p) - v(vcm))/1u
let vcm_kohm = vecmax(r_vcm)/1e3
echo "vcm_switch_max_kohm = $&vcm_kohm"
op
let r_ref = (v(xdut.cm1_bottom_p) - v(xdut.cm_reference))/1u
let ref_kohm = r_ref/1e3
echo "reference_switch_kohm = $&ref_kohm"
.endc
.end

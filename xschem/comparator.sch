v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} 340 -1360 0 0 0.4 0.4 {}
T {inp and refn pull on the left, so latch_left falls and q rises when inp - inn > refp - refn.} 340 -1320 0 0 0.2 0.2 {}
T {small strobe load} 340 -1150 0 0 0.2 0.2 {}
T {L 0.3u for Vth at slow_cold} 740 -1150 0 0 0.2 0.2 {}
T {L 0.3u for Vth at slow_cold} 1140 -1150 0 0 0.2 0.2 {}
T {small strobe load} 1540 -1150 0 0 0.2 0.2 {}
T {matching and Vth} 740 -950 0 0 0.2 0.2 {}
T {matching and Vth} 1140 -950 0 0 0.2 0.2 {}
T {small strobe load} 340 -750 0 0 0.2 0.2 {}
T {small strobe load} 1540 -750 0 0 0.2 0.2 {}
T {4 um2 for offset, two fingers for drain area} 340 -550 0 0 0.2 0.2 {}
T {4 um2 for offset, two fingers for drain area} 740 -550 0 0 0.2 0.2 {}
T {4 um2 for offset, two fingers for drain area} 1140 -550 0 0 0.2 0.2 {}
T {4 um2 for offset, two fingers for drain area} 1540 -550 0 0 0.2 0.2 {}
T {weak tail, see below} 940 -350 0 0 0.2 0.2 {}
T {The tail is kept weak, so the tail node falls slowly and the input gates draw little channel charge} 340 -280 0 0 0.2 0.2 {}
T {before the decision. The kickback left on the ladder taps then cancels the kickback on inp and inn (50 ohm sources)} 340 -260 0 0 0.2 0.2 {}
T {to within 3 mV, with the ladder capacitors sized per tap for it.} 340 -240 0 0 0.2 0.2 {}
T {Output SR latch} 2140 -1360 0 0 0.4 0.4 {}
T {The set and clear inverters give each latch node the same load whatever q holds, so the threshold does not depend on the last decision.} 2140 -1320 0 0 0.2 0.2 {}
T {trip point below vdd/2} 2140 -1150 0 0 0.2 0.2 {}
T {trip point below vdd/2} 2140 -950 0 0 0.2 0.2 {}
T {trip point below vdd/2} 2540 -1150 0 0 0.2 0.2 {}
T {trip point below vdd/2} 2540 -950 0 0 0.2 0.2 {}
T {overrides M_hold_qb_p} 2940 -950 0 0 0.2 0.2 {}
T {overrides M_hold_q_p} 3340 -950 0 0 0.2 0.2 {}
T {drives 20 fF} 2140 -550 0 0 0.2 0.2 {}
T {weak hold} 2140 -350 0 0 0.2 0.2 {}
T {drives 20 fF} 2540 -550 0 0 0.2 0.2 {}
T {weak hold} 2540 -350 0 0 0.2 0.2 {}
C {iopin.sym} 40 -1200 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 -1160 0 1 {name=p2 lab=vss}
C {ipin.sym} 40 -1120 0 0 {name=p3 lab=inp}
C {ipin.sym} 40 -1080 0 0 {name=p4 lab=inn}
C {ipin.sym} 40 -1040 0 0 {name=p5 lab=refp}
C {ipin.sym} 40 -1000 0 0 {name=p6 lab=refn}
C {ipin.sym} 40 -960 0 0 {name=p7 lab=strobe}
C {opin.sym} 40 -920 0 0 {name=p8 lab=q}
C {opin.sym} 40 -880 0 0 {name=p9 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1200 0 0 {name=M_reset_left l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -1200 0 0 {name=l1 lab=strobe}
C {lab_pin.sym} 420 -1170 0 1 {name=l2 lab=latch_left}
C {lab_pin.sym} 420 -1230 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 420 -1200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1200 0 0 {name=M_latch_p_left l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -1200 0 0 {name=l5 lab=latch_right}
C {lab_pin.sym} 820 -1170 0 1 {name=l6 lab=latch_left}
C {lab_pin.sym} 820 -1230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 820 -1200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1200 0 0 {name=M_latch_p_right l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -1200 0 0 {name=l9 lab=latch_left}
C {lab_pin.sym} 1220 -1170 0 1 {name=l10 lab=latch_right}
C {lab_pin.sym} 1220 -1230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 -1200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1200 0 0 {name=M_reset_right l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -1200 0 0 {name=l13 lab=strobe}
C {lab_pin.sym} 1620 -1170 0 1 {name=l14 lab=latch_right}
C {lab_pin.sym} 1620 -1230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1620 -1200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1000 0 0 {name=M_latch_n_left l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -1000 0 0 {name=l17 lab=latch_right}
C {lab_pin.sym} 820 -1030 0 1 {name=l18 lab=latch_left}
C {lab_pin.sym} 820 -970 0 1 {name=l19 lab=drain_left}
C {lab_pin.sym} 820 -1000 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1000 0 0 {name=M_latch_n_right l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -1000 0 0 {name=l21 lab=latch_left}
C {lab_pin.sym} 1220 -1030 0 1 {name=l22 lab=latch_right}
C {lab_pin.sym} 1220 -970 0 1 {name=l23 lab=drain_right}
C {lab_pin.sym} 1220 -1000 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=M_reset_drain_left l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -800 0 0 {name=l25 lab=strobe}
C {lab_pin.sym} 420 -770 0 1 {name=l26 lab=drain_left}
C {lab_pin.sym} 420 -830 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 420 -800 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -800 0 0 {name=M_reset_drain_right l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -800 0 0 {name=l29 lab=strobe}
C {lab_pin.sym} 1620 -770 0 1 {name=l30 lab=drain_right}
C {lab_pin.sym} 1620 -830 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1620 -800 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=M_in_p l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 420 -630 0 1 {name=l34 lab=drain_left}
C {lab_pin.sym} 420 -570 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 420 -600 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=M_ref_n l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -600 0 0 {name=l37 lab=refn}
C {lab_pin.sym} 820 -630 0 1 {name=l38 lab=drain_left}
C {lab_pin.sym} 820 -570 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 820 -600 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=M_ref_p l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -600 0 0 {name=l41 lab=refp}
C {lab_pin.sym} 1220 -630 0 1 {name=l42 lab=drain_right}
C {lab_pin.sym} 1220 -570 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 1220 -600 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -600 0 0 {name=M_in_n l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -600 0 0 {name=l45 lab=inn}
C {lab_pin.sym} 1620 -630 0 1 {name=l46 lab=drain_right}
C {lab_pin.sym} 1620 -570 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1620 -600 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=M_tail l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l49 lab=strobe}
C {lab_pin.sym} 1020 -430 0 1 {name=l50 lab=tail}
C {lab_pin.sym} 1020 -370 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 -400 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1200 0 0 {name=M_set_inverter_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -1200 0 0 {name=l53 lab=latch_left}
C {lab_pin.sym} 2220 -1170 0 1 {name=l54 lab=set}
C {lab_pin.sym} 2220 -1230 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2220 -1200 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -1000 0 0 {name=M_set_inverter_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -1000 0 0 {name=l57 lab=latch_left}
C {lab_pin.sym} 2220 -1030 0 1 {name=l58 lab=set}
C {lab_pin.sym} 2220 -970 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2220 -1000 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -1200 0 0 {name=M_clear_inverter_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -1200 0 0 {name=l61 lab=latch_right}
C {lab_pin.sym} 2620 -1170 0 1 {name=l62 lab=clear}
C {lab_pin.sym} 2620 -1230 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2620 -1200 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -1000 0 0 {name=M_clear_inverter_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -1000 0 0 {name=l65 lab=latch_right}
C {lab_pin.sym} 2620 -1030 0 1 {name=l66 lab=clear}
C {lab_pin.sym} 2620 -970 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2620 -1000 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -1000 0 0 {name=M_set l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -1000 0 0 {name=l69 lab=set}
C {lab_pin.sym} 3020 -1030 0 1 {name=l70 lab=qb}
C {lab_pin.sym} 3020 -970 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 3020 -1000 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -1000 0 0 {name=M_clear l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -1000 0 0 {name=l73 lab=clear}
C {lab_pin.sym} 3420 -1030 0 1 {name=l74 lab=q}
C {lab_pin.sym} 3420 -970 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 3420 -1000 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -600 0 0 {name=M_hold_q_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -600 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 2220 -570 0 1 {name=l78 lab=q}
C {lab_pin.sym} 2220 -630 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2220 -600 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -400 0 0 {name=M_hold_q_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -400 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 2220 -430 0 1 {name=l82 lab=q}
C {lab_pin.sym} 2220 -370 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2220 -400 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -600 0 0 {name=M_hold_qb_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -600 0 0 {name=l85 lab=q}
C {lab_pin.sym} 2620 -570 0 1 {name=l86 lab=qb}
C {lab_pin.sym} 2620 -630 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2620 -600 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -400 0 0 {name=M_hold_qb_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -400 0 0 {name=l89 lab=q}
C {lab_pin.sym} 2620 -430 0 1 {name=l90 lab=qb}
C {lab_pin.sym} 2620 -370 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2620 -400 0 1 {name=l92 lab=vss}

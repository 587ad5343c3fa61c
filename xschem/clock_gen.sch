v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phases from one delay line} 40 -340 0 0 0.4 0.4 {}
T {One delay line carries both clock edges, so each RC ramps once an edge. f1 is high while both taps are high and f2} 40 -290 0 0 0.2 0.2 {}
T {while both are low.} 40 -265 0 0 0.2 0.2 {}
T {first stage of the true path} 40 45 0 0 0.2 0.2 {}
T {always on: matches the inverter's delay} 760 45 0 0 0.2 0.2 {}
T {same stage as the true path} 2200 45 0 0 0.2 0.2 {}
T {weak cross pair aligns the crossings} 40 245 0 0 0.2 0.2 {}
T {ck on the lower input in both} 1480 245 0 0 0.2 0.2 {}
T {taps clk: ck and ckb see the same load} 40 645 0 0 0.2 0.2 {}
T {3.6 kohm with 86 fF: 0.3 ns} 760 645 0 0 0.2 0.2 {}
T {15 kohm with 172 fF: sets the non-overlap} 40 845 0 0 0.2 0.2 {}
T {also drives the capture line} 1840 845 0 0 0.2 0.2 {}
T {strobe opens as either top plate opens} 2560 845 0 0 0.2 0.2 {}
T {six comparator tails} 1840 1045 0 0 0.2 0.2 {}
T {later tap next to the output} 2560 1045 0 0 0.2 0.2 {}
T {drives TG gates and the last stage} 2560 1245 0 0 0.2 0.2 {}
T {about 300 fF of switch gates} 400 1445 0 0 0.2 0.2 {}
T {1.5u pull-downs delay f1 and f2 behind eq} 400 1470 0 0 0.2 0.2 {}
T {from the unbuffered phases: opens before the connect switches close} 2560 1445 0 0 0.2 0.2 {}
T {wide pull-down: eq falls 0.3 ns before f1 or f2 rises at fast} 2560 1470 0 0 0.2 0.2 {}
T {beside f1: same edge} 1120 1645 0 0 0.2 0.2 {}
T {30 kohm with 172 fF: 4 ns past d2} 1840 1645 0 0 0.2 0.2 {}
T {select f1 or f2} 1480 1845 0 0 0.2 0.2 {}
T {estimated clock line} 40 2045 0 0 0.2 0.2 {}
T {reset of the OTA: high from the sampling instant until f1e or f2e rises} 40 2245 0 0 0.2 0.2 {}
T {weak pull-down: the reset ends after the connect switches close} 760 2245 0 0 0.2 0.2 {}
T {two boosted reset gates} 2200 2245 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 60 0 0 {name=p3 lab=clk}
C {opin.sym} -200 90 0 0 {name=p4 lab=f1}
C {opin.sym} -200 120 0 0 {name=p5 lab=f1b}
C {opin.sym} -200 150 0 0 {name=p6 lab=f2}
C {opin.sym} -200 180 0 0 {name=p7 lab=f2b}
C {opin.sym} -200 210 0 0 {name=p8 lab=f1e}
C {opin.sym} -200 240 0 0 {name=p9 lab=f2e}
C {opin.sym} -200 270 0 0 {name=p10 lab=strobe}
C {opin.sym} -200 300 0 0 {name=p11 lab=eq}
C {opin.sym} -200 330 0 0 {name=p12 lab=phase}
C {opin.sym} -200 360 0 0 {name=p13 lab=capture}
C {opin.sym} -200 390 0 0 {name=p14 lab=reset}
C {opin.sym} -200 420 0 0 {name=p15 lab=resetb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIN w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=clk_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MNIN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=clk_b}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNPASS w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=clk_t}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=clk}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MPPASS w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=clk_t}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=clk}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPCK w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=ck}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=clk_b}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNCK w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=ck}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=clk_b}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MPCKB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 30 0 1 {name=l25 lab=ckb}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=clk_t}
C {lab_pin.sym} 2180 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MNCKB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 lab=ckb}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=clk_t}
C {lab_pin.sym} 2540 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPXA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=ckb}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=MNXA w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l37 lab=ckb}
C {lab_pin.sym} 340 200 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 380 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 380 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MPXB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l41 lab=ck}
C {lab_pin.sym} 700 200 0 0 {name=l42 lab=ckb}
C {lab_pin.sym} 740 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 740 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 0 0 {name=MNXB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l45 lab=ck}
C {lab_pin.sym} 1060 200 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 1100 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1100 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MPAE1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l49 lab=f1e_b}
C {lab_pin.sym} 1420 200 0 0 {name=l50 lab=f1}
C {lab_pin.sym} 1460 170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1460 200 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPBE1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l53 lab=f1e_b}
C {lab_pin.sym} 1780 200 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 1820 170 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1820 200 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 200 0 0 {name=MNAE1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 170 0 1 {name=l57 lab=f1e_b}
C {lab_pin.sym} 2140 200 0 0 {name=l58 lab=f1}
C {lab_pin.sym} 2180 230 0 1 {name=l59 lab=e1_x}
C {lab_pin.sym} 2180 200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 200 0 0 {name=MNBE1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 170 0 1 {name=l61 lab=e1_x}
C {lab_pin.sym} 2500 200 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 2540 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2540 200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPE1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=f1e}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=f1e_b}
C {lab_pin.sym} 20 370 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 400 0 0 {name=MNE1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l69 lab=f1e}
C {lab_pin.sym} 340 400 0 0 {name=l70 lab=f1e_b}
C {lab_pin.sym} 380 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 380 400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MPAE2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 430 0 1 {name=l73 lab=f2e_b}
C {lab_pin.sym} 700 400 0 0 {name=l74 lab=f2}
C {lab_pin.sym} 740 370 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 740 400 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 400 0 0 {name=MPBE2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 430 0 1 {name=l77 lab=f2e_b}
C {lab_pin.sym} 1060 400 0 0 {name=l78 lab=ckb}
C {lab_pin.sym} 1100 370 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1100 400 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=MNAE2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l81 lab=f2e_b}
C {lab_pin.sym} 1420 400 0 0 {name=l82 lab=f2}
C {lab_pin.sym} 1460 430 0 1 {name=l83 lab=e2_x}
C {lab_pin.sym} 1460 400 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNBE2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l85 lab=e2_x}
C {lab_pin.sym} 1780 400 0 0 {name=l86 lab=ckb}
C {lab_pin.sym} 1820 430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 400 0 0 {name=MPE2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 430 0 1 {name=l89 lab=f2e}
C {lab_pin.sym} 2140 400 0 0 {name=l90 lab=f2e_b}
C {lab_pin.sym} 2180 370 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2180 400 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 400 0 0 {name=MNE2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 370 0 1 {name=l93 lab=f2e}
C {lab_pin.sym} 2500 400 0 0 {name=l94 lab=f2e_b}
C {lab_pin.sym} 2540 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2540 400 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPDA w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=line_a}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 20 570 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=MNDA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l101 lab=line_a}
C {lab_pin.sym} 340 600 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 380 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 380 600 0 1 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 720 600 0 0 {name=RD1 w=0.5e-6 l=7e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l105 lab=line_a}
C {lab_pin.sym} 720 630 0 1 {name=l106 lab=line_r1}
C {sg13g2_pr/cap_cmim.sym} 1080 600 0 0 {name=CD1 w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 570 0 1 {name=l107 lab=line_r1}
C {lab_pin.sym} 1080 630 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MPDB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l109 lab=d1}
C {lab_pin.sym} 1420 600 0 0 {name=l110 lab=line_r1}
C {lab_pin.sym} 1460 570 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1460 600 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNDB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l113 lab=d1}
C {lab_pin.sym} 1780 600 0 0 {name=l114 lab=line_r1}
C {lab_pin.sym} 1820 630 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 600 0 0 {name=MPDC w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 630 0 1 {name=l117 lab=d1b}
C {lab_pin.sym} 2140 600 0 0 {name=l118 lab=d1}
C {lab_pin.sym} 2180 570 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2180 600 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 600 0 0 {name=MNDC w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 570 0 1 {name=l121 lab=d1b}
C {lab_pin.sym} 2500 600 0 0 {name=l122 lab=d1}
C {lab_pin.sym} 2540 630 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2540 600 0 1 {name=l124 lab=vss}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RD2 w=0.5e-6 l=30e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l125 lab=d1}
C {lab_pin.sym} 0 830 0 1 {name=l126 lab=line_r2}
C {sg13g2_pr/cap_cmim.sym} 360 800 0 0 {name=CD2A w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 770 0 1 {name=l127 lab=line_r2}
C {lab_pin.sym} 360 830 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 800 0 0 {name=CD2B w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l129 lab=line_r2}
C {lab_pin.sym} 720 830 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 800 0 0 {name=MPDD w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 1 {name=l131 lab=d2b}
C {lab_pin.sym} 1060 800 0 0 {name=l132 lab=line_r2}
C {lab_pin.sym} 1100 770 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1100 800 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=MNDD w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l135 lab=d2b}
C {lab_pin.sym} 1420 800 0 0 {name=l136 lab=line_r2}
C {lab_pin.sym} 1460 830 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1460 800 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MPDE w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 1 {name=l139 lab=d2}
C {lab_pin.sym} 1780 800 0 0 {name=l140 lab=d2b}
C {lab_pin.sym} 1820 770 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1820 800 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 800 0 0 {name=MNDE w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 770 0 1 {name=l143 lab=d2}
C {lab_pin.sym} 2140 800 0 0 {name=l144 lab=d2b}
C {lab_pin.sym} 2180 830 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2180 800 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 800 0 0 {name=MPAST w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 830 0 1 {name=l147 lab=st_x}
C {lab_pin.sym} 2500 800 0 0 {name=l148 lab=f1e}
C {lab_pin.sym} 2540 770 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2540 800 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPBST w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l151 lab=st_a}
C {lab_pin.sym} -20 1000 0 0 {name=l152 lab=f2e}
C {lab_pin.sym} 20 970 0 1 {name=l153 lab=st_x}
C {lab_pin.sym} 20 1000 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1000 0 0 {name=MNAST w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 970 0 1 {name=l155 lab=st_a}
C {lab_pin.sym} 340 1000 0 0 {name=l156 lab=f1e}
C {lab_pin.sym} 380 1030 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 380 1000 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MNBST w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l159 lab=st_a}
C {lab_pin.sym} 700 1000 0 0 {name=l160 lab=f2e}
C {lab_pin.sym} 740 1030 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 740 1000 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1000 0 0 {name=MPSTA w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1030 0 1 {name=l163 lab=st_b}
C {lab_pin.sym} 1060 1000 0 0 {name=l164 lab=st_a}
C {lab_pin.sym} 1100 970 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1100 1000 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=MNSTA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l167 lab=st_b}
C {lab_pin.sym} 1420 1000 0 0 {name=l168 lab=st_a}
C {lab_pin.sym} 1460 1030 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1460 1000 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MPSTB w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l171 lab=strobe}
C {lab_pin.sym} 1780 1000 0 0 {name=l172 lab=st_b}
C {lab_pin.sym} 1820 970 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1820 1000 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1000 0 0 {name=MNSTB w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 970 0 1 {name=l175 lab=strobe}
C {lab_pin.sym} 2140 1000 0 0 {name=l176 lab=st_b}
C {lab_pin.sym} 2180 1030 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 2180 1000 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1000 0 0 {name=MPAF1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1030 0 1 {name=l179 lab=f1_x}
C {lab_pin.sym} 2500 1000 0 0 {name=l180 lab=d1b}
C {lab_pin.sym} 2540 970 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2540 1000 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPBF1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l183 lab=f1_int}
C {lab_pin.sym} -20 1200 0 0 {name=l184 lab=d2b}
C {lab_pin.sym} 20 1170 0 1 {name=l185 lab=f1_x}
C {lab_pin.sym} 20 1200 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1200 0 0 {name=MNAF1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l187 lab=f1_int}
C {lab_pin.sym} 340 1200 0 0 {name=l188 lab=d1b}
C {lab_pin.sym} 380 1230 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 380 1200 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MNBF1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l191 lab=f1_int}
C {lab_pin.sym} 700 1200 0 0 {name=l192 lab=d2b}
C {lab_pin.sym} 740 1230 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 740 1200 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1200 0 0 {name=MPAF2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1230 0 1 {name=l195 lab=f2_x}
C {lab_pin.sym} 1060 1200 0 0 {name=l196 lab=d1}
C {lab_pin.sym} 1100 1170 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1100 1200 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=MPBF2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1230 0 1 {name=l199 lab=f2_int}
C {lab_pin.sym} 1420 1200 0 0 {name=l200 lab=d2}
C {lab_pin.sym} 1460 1170 0 1 {name=l201 lab=f2_x}
C {lab_pin.sym} 1460 1200 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MNAF2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l203 lab=f2_int}
C {lab_pin.sym} 1780 1200 0 0 {name=l204 lab=d1}
C {lab_pin.sym} 1820 1230 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1820 1200 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1200 0 0 {name=MNBF2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1170 0 1 {name=l207 lab=f2_int}
C {lab_pin.sym} 2140 1200 0 0 {name=l208 lab=d2}
C {lab_pin.sym} 2180 1230 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 2180 1200 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1200 0 0 {name=MPB1A w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1230 0 1 {name=l211 lab=f1b}
C {lab_pin.sym} 2500 1200 0 0 {name=l212 lab=f1_int}
C {lab_pin.sym} 2540 1170 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 2540 1200 0 1 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNB1A w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l215 lab=f1b}
C {lab_pin.sym} -20 1400 0 0 {name=l216 lab=f1_int}
C {lab_pin.sym} 20 1430 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1400 0 0 {name=MPB1B w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1430 0 1 {name=l219 lab=f1}
C {lab_pin.sym} 340 1400 0 0 {name=l220 lab=f1b}
C {lab_pin.sym} 380 1370 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 380 1400 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1400 0 0 {name=MNB1B w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1370 0 1 {name=l223 lab=f1}
C {lab_pin.sym} 700 1400 0 0 {name=l224 lab=f1b}
C {lab_pin.sym} 740 1430 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 740 1400 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1400 0 0 {name=MPB2A w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1430 0 1 {name=l227 lab=f2b}
C {lab_pin.sym} 1060 1400 0 0 {name=l228 lab=f2_int}
C {lab_pin.sym} 1100 1370 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1100 1400 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1400 0 0 {name=MNB2A w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 1 {name=l231 lab=f2b}
C {lab_pin.sym} 1420 1400 0 0 {name=l232 lab=f2_int}
C {lab_pin.sym} 1460 1430 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 1460 1400 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MPB2B w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 1 {name=l235 lab=f2}
C {lab_pin.sym} 1780 1400 0 0 {name=l236 lab=f2b}
C {lab_pin.sym} 1820 1370 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1820 1400 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1400 0 0 {name=MNB2B w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1370 0 1 {name=l239 lab=f2}
C {lab_pin.sym} 2140 1400 0 0 {name=l240 lab=f2b}
C {lab_pin.sym} 2180 1430 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 2180 1400 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1400 0 0 {name=MPAEQ w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1430 0 1 {name=l243 lab=eq_x}
C {lab_pin.sym} 2500 1400 0 0 {name=l244 lab=f1_int}
C {lab_pin.sym} 2540 1370 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 2540 1400 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPBEQ w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l247 lab=eq}
C {lab_pin.sym} -20 1600 0 0 {name=l248 lab=f2_int}
C {lab_pin.sym} 20 1570 0 1 {name=l249 lab=eq_x}
C {lab_pin.sym} 20 1600 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1600 0 0 {name=MNAEQ w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1570 0 1 {name=l251 lab=eq}
C {lab_pin.sym} 340 1600 0 0 {name=l252 lab=f1_int}
C {lab_pin.sym} 380 1630 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 380 1600 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MNBEQ w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 1 {name=l255 lab=eq}
C {lab_pin.sym} 700 1600 0 0 {name=l256 lab=f2_int}
C {lab_pin.sym} 740 1630 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 740 1600 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1600 0 0 {name=MPPH w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1630 0 1 {name=l259 lab=phase}
C {lab_pin.sym} 1060 1600 0 0 {name=l260 lab=f1b}
C {lab_pin.sym} 1100 1570 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 1100 1600 0 1 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1600 0 0 {name=MNPH w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l263 lab=phase}
C {lab_pin.sym} 1420 1600 0 0 {name=l264 lab=f1b}
C {lab_pin.sym} 1460 1630 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 1460 1600 0 1 {name=l266 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 1600 0 0 {name=RD3 w=0.5e-6 l=60e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 1 {name=l267 lab=d2}
C {lab_pin.sym} 1800 1630 0 1 {name=l268 lab=line_r3}
C {sg13g2_pr/cap_cmim.sym} 2160 1600 0 0 {name=CD3A w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2160 1570 0 1 {name=l269 lab=line_r3}
C {lab_pin.sym} 2160 1630 0 1 {name=l270 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 1600 0 0 {name=CD3B w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2520 1570 0 1 {name=l271 lab=line_r3}
C {lab_pin.sym} 2520 1630 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPDF w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l273 lab=d3b}
C {lab_pin.sym} -20 1800 0 0 {name=l274 lab=line_r3}
C {lab_pin.sym} 20 1770 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1800 0 0 {name=MNDF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1770 0 1 {name=l277 lab=d3b}
C {lab_pin.sym} 340 1800 0 0 {name=l278 lab=line_r3}
C {lab_pin.sym} 380 1830 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 380 1800 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1800 0 0 {name=MPDG w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1830 0 1 {name=l281 lab=d3}
C {lab_pin.sym} 700 1800 0 0 {name=l282 lab=d3b}
C {lab_pin.sym} 740 1770 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 740 1800 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1800 0 0 {name=MNDG w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1770 0 1 {name=l285 lab=d3}
C {lab_pin.sym} 1060 1800 0 0 {name=l286 lab=d3b}
C {lab_pin.sym} 1100 1830 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1100 1800 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1800 0 0 {name=MNCP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 1 {name=l289 lab=capture}
C {lab_pin.sym} 1420 1800 0 0 {name=l290 lab=d3}
C {lab_pin.sym} 1460 1830 0 1 {name=l291 lab=f1}
C {lab_pin.sym} 1460 1800 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=MPCP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 1 {name=l293 lab=capture}
C {lab_pin.sym} 1780 1800 0 0 {name=l294 lab=d3b}
C {lab_pin.sym} 1820 1770 0 1 {name=l295 lab=f1}
C {lab_pin.sym} 1820 1800 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1800 0 0 {name=MNCP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1770 0 1 {name=l297 lab=capture}
C {lab_pin.sym} 2140 1800 0 0 {name=l298 lab=d3b}
C {lab_pin.sym} 2180 1830 0 1 {name=l299 lab=f2}
C {lab_pin.sym} 2180 1800 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1800 0 0 {name=MPCP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1830 0 1 {name=l301 lab=capture}
C {lab_pin.sym} 2500 1800 0 0 {name=l302 lab=d3}
C {lab_pin.sym} 2540 1770 0 1 {name=l303 lab=f2}
C {lab_pin.sym} 2540 1800 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=CW_f1 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l305 lab=f1}
C {lab_pin.sym} 0 2030 0 1 {name=l306 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 2000 0 0 {name=CW_f1b C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 1970 0 1 {name=l307 lab=f1b}
C {lab_pin.sym} 360 2030 0 1 {name=l308 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2000 0 0 {name=CW_f2 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 1970 0 1 {name=l309 lab=f2}
C {lab_pin.sym} 720 2030 0 1 {name=l310 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 2000 0 0 {name=CW_f2b C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 1970 0 1 {name=l311 lab=f2b}
C {lab_pin.sym} 1080 2030 0 1 {name=l312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 2000 0 0 {name=CW_f1e C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1440 1970 0 1 {name=l313 lab=f1e}
C {lab_pin.sym} 1440 2030 0 1 {name=l314 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2000 0 0 {name=CW_f2e C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 1 {name=l315 lab=f2e}
C {lab_pin.sym} 1800 2030 0 1 {name=l316 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 2000 0 0 {name=CW_strobe C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2160 1970 0 1 {name=l317 lab=strobe}
C {lab_pin.sym} 2160 2030 0 1 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=MPARS w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2300 0 0 {name=l1001 lab=f1e}
C {lab_pin.sym} 20 2330 0 1 {name=l1002 lab=reset_x}
C {lab_pin.sym} 20 2270 0 1 {name=l1003 lab=vdd}
C {lab_pin.sym} 20 2300 0 1 {name=l1004 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2300 0 0 {name=MPBRS w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2300 0 0 {name=l1005 lab=f2e}
C {lab_pin.sym} 380 2330 0 1 {name=l1006 lab=reset}
C {lab_pin.sym} 380 2270 0 1 {name=l1007 lab=reset_x}
C {lab_pin.sym} 380 2300 0 1 {name=l1008 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2300 0 0 {name=MNARS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2300 0 0 {name=l1009 lab=f1e}
C {lab_pin.sym} 740 2270 0 1 {name=l1010 lab=reset}
C {lab_pin.sym} 740 2330 0 1 {name=l1011 lab=vss}
C {lab_pin.sym} 740 2300 0 1 {name=l1012 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2300 0 0 {name=MNBRS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2300 0 0 {name=l1013 lab=f2e}
C {lab_pin.sym} 1100 2270 0 1 {name=l1014 lab=reset}
C {lab_pin.sym} 1100 2330 0 1 {name=l1015 lab=vss}
C {lab_pin.sym} 1100 2300 0 1 {name=l1016 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2300 0 0 {name=MPRSB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2300 0 0 {name=l1017 lab=reset}
C {lab_pin.sym} 1820 2330 0 1 {name=l1018 lab=resetb}
C {lab_pin.sym} 1820 2270 0 1 {name=l1019 lab=vdd}
C {lab_pin.sym} 1820 2300 0 1 {name=l1020 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2300 0 0 {name=MNRSB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 2300 0 0 {name=l1021 lab=reset}
C {lab_pin.sym} 2180 2270 0 1 {name=l1022 lab=resetb}
C {lab_pin.sym} 2180 2330 0 1 {name=l1023 lab=vss}
C {lab_pin.sym} 2180 2300 0 1 {name=l1024 lab=vss}

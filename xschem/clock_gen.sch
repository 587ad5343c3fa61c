v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage of the true path} 40 45 0 0 0.2 0.2 {}
T {always on: matches the inverter's delay} 760 45 0 0 0.2 0.2 {}
T {same stage as the true path} 2200 45 0 0 0.2 0.2 {}
T {weak cross pair aligns the crossings} 40 245 0 0 0.2 0.2 {}
T {ck on the lower input in both} 1480 245 0 0 0.2 0.2 {}
T {5 kohm with 86 fF: 0.5 ns} 760 645 0 0 0.2 0.2 {}
T {f1 follows ck late by 0.5 ns} 1480 845 0 0 0.2 0.2 {}
T {14 kohm with 172 fF: 2 ns non-overlap} 2200 1045 0 0 0.2 0.2 {}
T {drives TG gates and the last stage} 760 1445 0 0 0.2 0.2 {}
T {about 300 fF of switch gates} 1480 1445 0 0 0.2 0.2 {}
T {from the unbuffered phases: opens before the connect switches close} 760 1645 0 0 0.2 0.2 {}
T {strobe opens as either top plate opens} 2200 1645 0 0 0.2 0.2 {}
T {six comparator tails} 1480 1845 0 0 0.2 0.2 {}
T {30 kohm with 172 fF: about 5 ns} 760 2045 0 0 0.2 0.2 {}
T {estimated clock line} 1480 2645 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPD1A w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=d1_a}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=ck}
C {lab_pin.sym} 20 570 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=MND1A w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l101 lab=d1_a}
C {lab_pin.sym} 340 600 0 0 {name=l102 lab=ck}
C {lab_pin.sym} 380 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 380 600 0 1 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 720 600 0 0 {name=RD1 w=0.5e-6 l=10e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l105 lab=d1_a}
C {lab_pin.sym} 720 630 0 1 {name=l106 lab=d1_r}
C {sg13g2_pr/cap_cmim.sym} 1080 600 0 0 {name=CD1 w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 570 0 1 {name=l107 lab=d1_r}
C {lab_pin.sym} 1080 630 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MPD1B w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l109 lab=d1_o}
C {lab_pin.sym} 1420 600 0 0 {name=l110 lab=d1_r}
C {lab_pin.sym} 1460 570 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1460 600 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MND1B w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l113 lab=d1_o}
C {lab_pin.sym} 1780 600 0 0 {name=l114 lab=d1_r}
C {lab_pin.sym} 1820 630 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 600 0 0 {name=MPD2A w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 630 0 1 {name=l117 lab=d2_a}
C {lab_pin.sym} 2140 600 0 0 {name=l118 lab=ckb}
C {lab_pin.sym} 2180 570 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2180 600 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 600 0 0 {name=MND2A w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 570 0 1 {name=l121 lab=d2_a}
C {lab_pin.sym} 2500 600 0 0 {name=l122 lab=ckb}
C {lab_pin.sym} 2540 630 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2540 600 0 1 {name=l124 lab=vss}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RD2 w=0.5e-6 l=10e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l125 lab=d2_a}
C {lab_pin.sym} 0 830 0 1 {name=l126 lab=d2_r}
C {sg13g2_pr/cap_cmim.sym} 360 800 0 0 {name=CD2 w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 770 0 1 {name=l127 lab=d2_r}
C {lab_pin.sym} 360 830 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MPD2B w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 830 0 1 {name=l129 lab=d2_o}
C {lab_pin.sym} 700 800 0 0 {name=l130 lab=d2_r}
C {lab_pin.sym} 740 770 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 740 800 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=MND2B w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l133 lab=d2_o}
C {lab_pin.sym} 1060 800 0 0 {name=l134 lab=d2_r}
C {lab_pin.sym} 1100 830 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1100 800 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=MPAF1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 830 0 1 {name=l137 lab=f1_x}
C {lab_pin.sym} 1420 800 0 0 {name=l138 lab=d2_o}
C {lab_pin.sym} 1460 770 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1460 800 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MPBF1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 1 {name=l141 lab=f1_int}
C {lab_pin.sym} 1780 800 0 0 {name=l142 lab=f2_dly}
C {lab_pin.sym} 1820 770 0 1 {name=l143 lab=f1_x}
C {lab_pin.sym} 1820 800 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 800 0 0 {name=MNAF1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 770 0 1 {name=l145 lab=f1_int}
C {lab_pin.sym} 2140 800 0 0 {name=l146 lab=d2_o}
C {lab_pin.sym} 2180 830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2180 800 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 800 0 0 {name=MNBF1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 770 0 1 {name=l149 lab=f1_int}
C {lab_pin.sym} 2500 800 0 0 {name=l150 lab=f2_dly}
C {lab_pin.sym} 2540 830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2540 800 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPAF2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l153 lab=f2_x}
C {lab_pin.sym} -20 1000 0 0 {name=l154 lab=d1_o}
C {lab_pin.sym} 20 970 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1000 0 0 {name=MPBF2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1030 0 1 {name=l157 lab=f2_int}
C {lab_pin.sym} 340 1000 0 0 {name=l158 lab=f1_dly}
C {lab_pin.sym} 380 970 0 1 {name=l159 lab=f2_x}
C {lab_pin.sym} 380 1000 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MNAF2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l161 lab=f2_int}
C {lab_pin.sym} 700 1000 0 0 {name=l162 lab=d1_o}
C {lab_pin.sym} 740 1030 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 740 1000 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1000 0 0 {name=MNBF2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 970 0 1 {name=l165 lab=f2_int}
C {lab_pin.sym} 1060 1000 0 0 {name=l166 lab=f1_dly}
C {lab_pin.sym} 1100 1030 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1100 1000 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=MPN1A w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1030 0 1 {name=l169 lab=n1_a}
C {lab_pin.sym} 1420 1000 0 0 {name=l170 lab=f1_int}
C {lab_pin.sym} 1460 970 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1460 1000 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MNN1A w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l173 lab=n1_a}
C {lab_pin.sym} 1780 1000 0 0 {name=l174 lab=f1_int}
C {lab_pin.sym} 1820 1030 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1820 1000 0 1 {name=l176 lab=vss}
C {sg13g2_pr/rppd.sym} 2160 1000 0 0 {name=RN1 w=0.5e-6 l=28e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2160 970 0 1 {name=l177 lab=n1_a}
C {lab_pin.sym} 2160 1030 0 1 {name=l178 lab=n1_r}
C {sg13g2_pr/cap_cmim.sym} 2520 1000 0 0 {name=CN1A w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2520 970 0 1 {name=l179 lab=n1_r}
C {lab_pin.sym} 2520 1030 0 1 {name=l180 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CN1B w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l181 lab=n1_r}
C {lab_pin.sym} 0 1230 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1200 0 0 {name=MPN1B w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1230 0 1 {name=l183 lab=f1_dly}
C {lab_pin.sym} 340 1200 0 0 {name=l184 lab=n1_r}
C {lab_pin.sym} 380 1170 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 380 1200 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MNN1B w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l187 lab=f1_dly}
C {lab_pin.sym} 700 1200 0 0 {name=l188 lab=n1_r}
C {lab_pin.sym} 740 1230 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 740 1200 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1200 0 0 {name=MPN2A w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1230 0 1 {name=l191 lab=n2_a}
C {lab_pin.sym} 1060 1200 0 0 {name=l192 lab=f2_int}
C {lab_pin.sym} 1100 1170 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1100 1200 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=MNN2A w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l195 lab=n2_a}
C {lab_pin.sym} 1420 1200 0 0 {name=l196 lab=f2_int}
C {lab_pin.sym} 1460 1230 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1460 1200 0 1 {name=l198 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=RN2 w=0.5e-6 l=28e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 1 {name=l199 lab=n2_a}
C {lab_pin.sym} 1800 1230 0 1 {name=l200 lab=n2_r}
C {sg13g2_pr/cap_cmim.sym} 2160 1200 0 0 {name=CN2A w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2160 1170 0 1 {name=l201 lab=n2_r}
C {lab_pin.sym} 2160 1230 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 1200 0 0 {name=CN2B w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l203 lab=n2_r}
C {lab_pin.sym} 2520 1230 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPN2B w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l205 lab=f2_dly}
C {lab_pin.sym} -20 1400 0 0 {name=l206 lab=n2_r}
C {lab_pin.sym} 20 1370 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1400 0 0 {name=MNN2B w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1370 0 1 {name=l209 lab=f2_dly}
C {lab_pin.sym} 340 1400 0 0 {name=l210 lab=n2_r}
C {lab_pin.sym} 380 1430 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 380 1400 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=MPB1A w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1430 0 1 {name=l213 lab=f1b}
C {lab_pin.sym} 700 1400 0 0 {name=l214 lab=f1_int}
C {lab_pin.sym} 740 1370 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 740 1400 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1400 0 0 {name=MNB1A w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1370 0 1 {name=l217 lab=f1b}
C {lab_pin.sym} 1060 1400 0 0 {name=l218 lab=f1_int}
C {lab_pin.sym} 1100 1430 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1100 1400 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1400 0 0 {name=MPB1B w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1430 0 1 {name=l221 lab=f1}
C {lab_pin.sym} 1420 1400 0 0 {name=l222 lab=f1b}
C {lab_pin.sym} 1460 1370 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1460 1400 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MNB1B w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l225 lab=f1}
C {lab_pin.sym} 1780 1400 0 0 {name=l226 lab=f1b}
C {lab_pin.sym} 1820 1430 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1820 1400 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1400 0 0 {name=MPB2A w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1430 0 1 {name=l229 lab=f2b}
C {lab_pin.sym} 2140 1400 0 0 {name=l230 lab=f2_int}
C {lab_pin.sym} 2180 1370 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2180 1400 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1400 0 0 {name=MNB2A w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1370 0 1 {name=l233 lab=f2b}
C {lab_pin.sym} 2500 1400 0 0 {name=l234 lab=f2_int}
C {lab_pin.sym} 2540 1430 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2540 1400 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPB2B w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l237 lab=f2}
C {lab_pin.sym} -20 1600 0 0 {name=l238 lab=f2b}
C {lab_pin.sym} 20 1570 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1600 0 0 {name=MNB2B w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1570 0 1 {name=l241 lab=f2}
C {lab_pin.sym} 340 1600 0 0 {name=l242 lab=f2b}
C {lab_pin.sym} 380 1630 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 380 1600 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1600 0 0 {name=MPAEQ w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1630 0 1 {name=l245 lab=eq_x}
C {lab_pin.sym} 700 1600 0 0 {name=l246 lab=f1_int}
C {lab_pin.sym} 740 1570 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 740 1600 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1600 0 0 {name=MPBEQ w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1630 0 1 {name=l249 lab=eq}
C {lab_pin.sym} 1060 1600 0 0 {name=l250 lab=f2_int}
C {lab_pin.sym} 1100 1570 0 1 {name=l251 lab=eq_x}
C {lab_pin.sym} 1100 1600 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1600 0 0 {name=MNAEQ w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l253 lab=eq}
C {lab_pin.sym} 1420 1600 0 0 {name=l254 lab=f1_int}
C {lab_pin.sym} 1460 1630 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1460 1600 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MNBEQ w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l257 lab=eq}
C {lab_pin.sym} 1780 1600 0 0 {name=l258 lab=f2_int}
C {lab_pin.sym} 1820 1630 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1820 1600 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1600 0 0 {name=MPAST w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1630 0 1 {name=l261 lab=st_x}
C {lab_pin.sym} 2140 1600 0 0 {name=l262 lab=f1e}
C {lab_pin.sym} 2180 1570 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 2180 1600 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1600 0 0 {name=MPBST w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1630 0 1 {name=l265 lab=st_a}
C {lab_pin.sym} 2500 1600 0 0 {name=l266 lab=f2e}
C {lab_pin.sym} 2540 1570 0 1 {name=l267 lab=st_x}
C {lab_pin.sym} 2540 1600 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNAST w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l269 lab=st_a}
C {lab_pin.sym} -20 1800 0 0 {name=l270 lab=f1e}
C {lab_pin.sym} 20 1830 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1800 0 0 {name=MNBST w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1770 0 1 {name=l273 lab=st_a}
C {lab_pin.sym} 340 1800 0 0 {name=l274 lab=f2e}
C {lab_pin.sym} 380 1830 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 380 1800 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1800 0 0 {name=MPSTA w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1830 0 1 {name=l277 lab=st_b}
C {lab_pin.sym} 700 1800 0 0 {name=l278 lab=st_a}
C {lab_pin.sym} 740 1770 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 740 1800 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1800 0 0 {name=MNSTA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1770 0 1 {name=l281 lab=st_b}
C {lab_pin.sym} 1060 1800 0 0 {name=l282 lab=st_a}
C {lab_pin.sym} 1100 1830 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1100 1800 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1800 0 0 {name=MPSTB w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1830 0 1 {name=l285 lab=strobe}
C {lab_pin.sym} 1420 1800 0 0 {name=l286 lab=st_b}
C {lab_pin.sym} 1460 1770 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 1460 1800 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MNSTB w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l289 lab=strobe}
C {lab_pin.sym} 1780 1800 0 0 {name=l290 lab=st_b}
C {lab_pin.sym} 1820 1830 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 1820 1800 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1800 0 0 {name=MPPHA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1830 0 1 {name=l293 lab=ph_b}
C {lab_pin.sym} 2140 1800 0 0 {name=l294 lab=f1}
C {lab_pin.sym} 2180 1770 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 2180 1800 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1800 0 0 {name=MNPHA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1770 0 1 {name=l297 lab=ph_b}
C {lab_pin.sym} 2500 1800 0 0 {name=l298 lab=f1}
C {lab_pin.sym} 2540 1830 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2540 1800 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPPHB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l301 lab=phase}
C {lab_pin.sym} -20 2000 0 0 {name=l302 lab=ph_b}
C {lab_pin.sym} 20 1970 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2000 0 0 {name=MNPHB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1970 0 1 {name=l305 lab=phase}
C {lab_pin.sym} 340 2000 0 0 {name=l306 lab=ph_b}
C {lab_pin.sym} 380 2030 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 380 2000 0 1 {name=l308 lab=vss}
C {sg13g2_pr/rppd.sym} 720 2000 0 0 {name=RC1 w=0.5e-6 l=60e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 720 1970 0 1 {name=l309 lab=f1b}
C {lab_pin.sym} 720 2030 0 1 {name=l310 lab=cap1_r}
C {sg13g2_pr/cap_cmim.sym} 1080 2000 0 0 {name=CC1A w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 1970 0 1 {name=l311 lab=cap1_r}
C {lab_pin.sym} 1080 2030 0 1 {name=l312 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 2000 0 0 {name=CC1B w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1440 1970 0 1 {name=l313 lab=cap1_r}
C {lab_pin.sym} 1440 2030 0 1 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=MPCC1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2030 0 1 {name=l315 lab=cap1_d}
C {lab_pin.sym} 1780 2000 0 0 {name=l316 lab=cap1_r}
C {lab_pin.sym} 1820 1970 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 1820 2000 0 1 {name=l318 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2000 0 0 {name=MNCC1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1970 0 1 {name=l319 lab=cap1_d}
C {lab_pin.sym} 2140 2000 0 0 {name=l320 lab=cap1_r}
C {lab_pin.sym} 2180 2030 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 2180 2000 0 1 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2000 0 0 {name=MPACP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2030 0 1 {name=l323 lab=cap1_n}
C {lab_pin.sym} 2500 2000 0 0 {name=l324 lab=f1}
C {lab_pin.sym} 2540 1970 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 2540 2000 0 1 {name=l326 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPBCP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l327 lab=cap1_n}
C {lab_pin.sym} -20 2200 0 0 {name=l328 lab=cap1_d}
C {lab_pin.sym} 20 2170 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l330 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2200 0 0 {name=MNACP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2170 0 1 {name=l331 lab=cap1_n}
C {lab_pin.sym} 340 2200 0 0 {name=l332 lab=f1}
C {lab_pin.sym} 380 2230 0 1 {name=l333 lab=cp1_x}
C {lab_pin.sym} 380 2200 0 1 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2200 0 0 {name=MNBCP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2170 0 1 {name=l335 lab=cp1_x}
C {lab_pin.sym} 700 2200 0 0 {name=l336 lab=cap1_d}
C {lab_pin.sym} 740 2230 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 740 2200 0 1 {name=l338 lab=vss}
C {sg13g2_pr/rppd.sym} 1080 2200 0 0 {name=RC2 w=0.5e-6 l=60e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1080 2170 0 1 {name=l339 lab=f2b}
C {lab_pin.sym} 1080 2230 0 1 {name=l340 lab=cap2_r}
C {sg13g2_pr/cap_cmim.sym} 1440 2200 0 0 {name=CC2A w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1440 2170 0 1 {name=l341 lab=cap2_r}
C {lab_pin.sym} 1440 2230 0 1 {name=l342 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 2200 0 0 {name=CC2B w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 2170 0 1 {name=l343 lab=cap2_r}
C {lab_pin.sym} 1800 2230 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2200 0 0 {name=MPCC2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 2230 0 1 {name=l345 lab=cap2_d}
C {lab_pin.sym} 2140 2200 0 0 {name=l346 lab=cap2_r}
C {lab_pin.sym} 2180 2170 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 2180 2200 0 1 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2200 0 0 {name=MNCC2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2170 0 1 {name=l349 lab=cap2_d}
C {lab_pin.sym} 2500 2200 0 0 {name=l350 lab=cap2_r}
C {lab_pin.sym} 2540 2230 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 2540 2200 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPACP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l353 lab=cap2_n}
C {lab_pin.sym} -20 2400 0 0 {name=l354 lab=f2}
C {lab_pin.sym} 20 2370 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2400 0 0 {name=MPBCP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2430 0 1 {name=l357 lab=cap2_n}
C {lab_pin.sym} 340 2400 0 0 {name=l358 lab=cap2_d}
C {lab_pin.sym} 380 2370 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 380 2400 0 1 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2400 0 0 {name=MNACP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2370 0 1 {name=l361 lab=cap2_n}
C {lab_pin.sym} 700 2400 0 0 {name=l362 lab=f2}
C {lab_pin.sym} 740 2430 0 1 {name=l363 lab=cp2_x}
C {lab_pin.sym} 740 2400 0 1 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2400 0 0 {name=MNBCP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2370 0 1 {name=l365 lab=cp2_x}
C {lab_pin.sym} 1060 2400 0 0 {name=l366 lab=cap2_d}
C {lab_pin.sym} 1100 2430 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 1100 2400 0 1 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2400 0 0 {name=MPACPO w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2430 0 1 {name=l369 lab=cap_a}
C {lab_pin.sym} 1420 2400 0 0 {name=l370 lab=cap1_n}
C {lab_pin.sym} 1460 2370 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 1460 2400 0 1 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=MPBCPO w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2430 0 1 {name=l373 lab=cap_a}
C {lab_pin.sym} 1780 2400 0 0 {name=l374 lab=cap2_n}
C {lab_pin.sym} 1820 2370 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 1820 2400 0 1 {name=l376 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2400 0 0 {name=MNACPO w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 2370 0 1 {name=l377 lab=cap_a}
C {lab_pin.sym} 2140 2400 0 0 {name=l378 lab=cap1_n}
C {lab_pin.sym} 2180 2430 0 1 {name=l379 lab=cpo_x}
C {lab_pin.sym} 2180 2400 0 1 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2400 0 0 {name=MNBCPO w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2370 0 1 {name=l381 lab=cpo_x}
C {lab_pin.sym} 2500 2400 0 0 {name=l382 lab=cap2_n}
C {lab_pin.sym} 2540 2430 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 2540 2400 0 1 {name=l384 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPCPA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l385 lab=cap_b}
C {lab_pin.sym} -20 2600 0 0 {name=l386 lab=cap_a}
C {lab_pin.sym} 20 2570 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l388 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2600 0 0 {name=MNCPA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2570 0 1 {name=l389 lab=cap_b}
C {lab_pin.sym} 340 2600 0 0 {name=l390 lab=cap_a}
C {lab_pin.sym} 380 2630 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 380 2600 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2600 0 0 {name=MPCPB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2630 0 1 {name=l393 lab=capture}
C {lab_pin.sym} 700 2600 0 0 {name=l394 lab=cap_b}
C {lab_pin.sym} 740 2570 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 740 2600 0 1 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2600 0 0 {name=MNCPB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2570 0 1 {name=l397 lab=capture}
C {lab_pin.sym} 1060 2600 0 0 {name=l398 lab=cap_b}
C {lab_pin.sym} 1100 2630 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 1100 2600 0 1 {name=l400 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 2600 0 0 {name=CW_f1 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1440 2570 0 1 {name=l401 lab=f1}
C {lab_pin.sym} 1440 2630 0 1 {name=l402 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2600 0 0 {name=CW_f1b C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 2570 0 1 {name=l403 lab=f1b}
C {lab_pin.sym} 1800 2630 0 1 {name=l404 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 2600 0 0 {name=CW_f2 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2160 2570 0 1 {name=l405 lab=f2}
C {lab_pin.sym} 2160 2630 0 1 {name=l406 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2520 2600 0 0 {name=CW_f2b C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2520 2570 0 1 {name=l407 lab=f2b}
C {lab_pin.sym} 2520 2630 0 1 {name=l408 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2800 0 0 {name=CW_f1e C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2770 0 1 {name=l409 lab=f1e}
C {lab_pin.sym} 0 2830 0 1 {name=l410 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 2800 0 0 {name=CW_f2e C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 2770 0 1 {name=l411 lab=f2e}
C {lab_pin.sym} 360 2830 0 1 {name=l412 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2800 0 0 {name=CW_strobe C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 2770 0 1 {name=l413 lab=strobe}
C {lab_pin.sym} 720 2830 0 1 {name=l414 lab=vss}

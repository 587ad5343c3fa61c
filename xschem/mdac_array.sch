v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitor arrays and their switches} 40 -340 0 0 0.4 0.4 {}
T {Both channels, each side 12 sampling and 3 feedback units. Channel a samples on f1 and amplifies on f2,} 40 -290 0 0 0.2 0.2 {}
T {channel b the other way round. The segment switch gates come from mdac_control.} 40 -265 0 0 0.2 0.2 {}
T {L 0.3u for Vth at 0.79 V, 2.5 kohm at slow_cold} 40 45 0 0 0.2 0.2 {}
T {L 0.3u: 0.67 V of drive, 1.3 kohm at slow_cold} 400 45 0 0 0.2 0.2 {}
T {unit 9.2 um: 1.5x area for kT/C} 760 45 0 0 0.2 0.2 {}
T {two units a segment} 1120 45 0 0 0.2 0.2 {}
T {Cs/Cf = 12/3 for a gain of 4} 1480 45 0 0 0.2 0.2 {}
T {opens first: sampling instant, 1.5x} 1840 45 0 0 0.2 0.2 {}
T {resets Cf with the top plate, 1.5x} 2200 45 0 0 0.2 0.2 {}
T {56 ohm, 89 ohm at slow_cold: in series with the OTA input} 2560 45 0 0 0.2 0.2 {}
T {mid-rail TG, under 0.6 kohm at slow_cold} 40 245 0 0 0.2 0.2 {}
T {same width as its NMOS} 400 245 0 0 0.2 0.2 {}
T {top-plate wiring, 1.5x with the array} 760 245 0 0 0.2 0.2 {}
T {feedback-plate wiring} 1120 245 0 0 0.2 0.2 {}
T {bottom-plate wiring} 1480 245 0 0 0.2 0.2 {}
T {clears the charge carried between channels, 1.5x} 1480 1245 0 0 0.2 0.2 {}
T {summing-node wiring} 1840 1245 0 0 0.2 0.2 {}
T {OTA output wiring} 2560 1245 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vrefn}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vcmi}
C {ipin.sym} -200 150 0 0 {name=p6 lab=f1}
C {ipin.sym} -200 180 0 0 {name=p7 lab=f1b}
C {ipin.sym} -200 210 0 0 {name=p8 lab=f2}
C {ipin.sym} -200 240 0 0 {name=p9 lab=f2b}
C {ipin.sym} -200 270 0 0 {name=p10 lab=f1e}
C {ipin.sym} -200 300 0 0 {name=p11 lab=f2e}
C {ipin.sym} -200 330 0 0 {name=p12 lab=eq}
C {ipin.sym} -200 360 0 0 {name=p13 lab=gp_ap[5:0]}
C {ipin.sym} -200 390 0 0 {name=p14 lab=gn_ap[5:0]}
C {ipin.sym} -200 420 0 0 {name=p15 lab=gp_an[5:0]}
C {ipin.sym} -200 450 0 0 {name=p16 lab=gn_an[5:0]}
C {ipin.sym} -200 480 0 0 {name=p17 lab=gp_bp[5:0]}
C {ipin.sym} -200 510 0 0 {name=p18 lab=gn_bp[5:0]}
C {ipin.sym} -200 540 0 0 {name=p19 lab=gp_bn[5:0]}
C {ipin.sym} -200 570 0 0 {name=p20 lab=gn_bn[5:0]}
C {iopin.sym} -200 600 0 0 {name=p21 lab=bot_ap[5:0]}
C {iopin.sym} -200 630 0 0 {name=p22 lab=bot_an[5:0]}
C {iopin.sym} -200 660 0 0 {name=p23 lab=bot_bp[5:0]}
C {iopin.sym} -200 690 0 0 {name=p24 lab=bot_bn[5:0]}
C {iopin.sym} -200 720 0 0 {name=p25 lab=sum_p}
C {iopin.sym} -200 750 0 0 {name=p26 lab=sum_n}
C {iopin.sym} -200 780 0 0 {name=p27 lab=res_p}
C {iopin.sym} -200 810 0 0 {name=p28 lab=res_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MRPAP[5:0] w=4.5u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=bot_ap[5:0]}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gp_ap[5:0]}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vrefp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MRNAP[5:0] w=3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=bot_ap[5:0]}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=gn_ap[5:0]}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vrefn}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CS1AP[5:0] w=9.2e-6 l=9.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=top_ap}
C {lab_pin.sym} 720 30 0 1 {name=l10 lab=bot_ap[5:0]}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=CS2AP[5:0] w=9.2e-6 l=9.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l11 lab=top_ap}
C {lab_pin.sym} 1080 30 0 1 {name=l12 lab=bot_ap[5:0]}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CFAP[2:0] w=9.2e-6 l=9.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l13 lab=top_ap}
C {lab_pin.sym} 1440 30 0 1 {name=l14 lab=fb_ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MTAP w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l15 lab=top_ap}
C {lab_pin.sym} 1780 0 0 0 {name=l16 lab=f1e}
C {lab_pin.sym} 1820 30 0 1 {name=l17 lab=vcmi}
C {lab_pin.sym} 1820 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=MRAP w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l19 lab=fb_ap}
C {lab_pin.sym} 2140 0 0 0 {name=l20 lab=f1e}
C {lab_pin.sym} 2180 30 0 1 {name=l21 lab=vcmi}
C {lab_pin.sym} 2180 0 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MCAP w=16u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l23 lab=top_ap}
C {lab_pin.sym} 2500 0 0 0 {name=l24 lab=f2}
C {lab_pin.sym} 2540 30 0 1 {name=l25 lab=sum_p}
C {lab_pin.sym} 2540 0 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNFAP w=24u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=res_p}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=f2}
C {lab_pin.sym} 20 230 0 1 {name=l29 lab=fb_ap}
C {lab_pin.sym} 20 200 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 200 0 0 {name=MPFAP w=24u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l31 lab=res_p}
C {lab_pin.sym} 340 200 0 0 {name=l32 lab=f2b}
C {lab_pin.sym} 380 170 0 1 {name=l33 lab=fb_ap}
C {lab_pin.sym} 380 200 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 720 200 0 0 {name=CWAPT C=45f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l35 lab=top_ap}
C {lab_pin.sym} 720 230 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 200 0 0 {name=CWAPF C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 170 0 1 {name=l37 lab=fb_ap}
C {lab_pin.sym} 1080 230 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 200 0 0 {name=CWAPB[5:0] C=7.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1440 170 0 1 {name=l39 lab=bot_ap[5:0]}
C {lab_pin.sym} 1440 230 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MRPAN[5:0] w=4.5u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l41 lab=bot_an[5:0]}
C {lab_pin.sym} 1780 200 0 0 {name=l42 lab=gp_an[5:0]}
C {lab_pin.sym} 1820 170 0 1 {name=l43 lab=vrefp}
C {lab_pin.sym} 1820 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 200 0 0 {name=MRNAN[5:0] w=3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 170 0 1 {name=l45 lab=bot_an[5:0]}
C {lab_pin.sym} 2140 200 0 0 {name=l46 lab=gn_an[5:0]}
C {lab_pin.sym} 2180 230 0 1 {name=l47 lab=vrefn}
C {lab_pin.sym} 2180 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 200 0 0 {name=CS1AN[5:0] w=9.2e-6 l=9.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l49 lab=top_an}
C {lab_pin.sym} 2520 230 0 1 {name=l50 lab=bot_an[5:0]}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CS2AN[5:0] w=9.2e-6 l=9.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l51 lab=top_an}
C {lab_pin.sym} 0 430 0 1 {name=l52 lab=bot_an[5:0]}
C {sg13g2_pr/cap_cmim.sym} 360 400 0 0 {name=CFAN[2:0] w=9.2e-6 l=9.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l53 lab=top_an}
C {lab_pin.sym} 360 430 0 1 {name=l54 lab=fb_an}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MTAN w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l55 lab=top_an}
C {lab_pin.sym} 700 400 0 0 {name=l56 lab=f1e}
C {lab_pin.sym} 740 430 0 1 {name=l57 lab=vcmi}
C {lab_pin.sym} 740 400 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 0 {name=MRAN w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l59 lab=fb_an}
C {lab_pin.sym} 1060 400 0 0 {name=l60 lab=f1e}
C {lab_pin.sym} 1100 430 0 1 {name=l61 lab=vcmi}
C {lab_pin.sym} 1100 400 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=MCAN w=16u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l63 lab=top_an}
C {lab_pin.sym} 1420 400 0 0 {name=l64 lab=f2}
C {lab_pin.sym} 1460 430 0 1 {name=l65 lab=sum_n}
C {lab_pin.sym} 1460 400 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNFAN w=24u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l67 lab=res_n}
C {lab_pin.sym} 1780 400 0 0 {name=l68 lab=f2}
C {lab_pin.sym} 1820 430 0 1 {name=l69 lab=fb_an}
C {lab_pin.sym} 1820 400 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 400 0 0 {name=MPFAN w=24u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 430 0 1 {name=l71 lab=res_n}
C {lab_pin.sym} 2140 400 0 0 {name=l72 lab=f2b}
C {lab_pin.sym} 2180 370 0 1 {name=l73 lab=fb_an}
C {lab_pin.sym} 2180 400 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2520 400 0 0 {name=CWANT C=45f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l75 lab=top_an}
C {lab_pin.sym} 2520 430 0 1 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CWANF C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l77 lab=fb_an}
C {lab_pin.sym} 0 630 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 600 0 0 {name=CWANB[5:0] C=7.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 570 0 1 {name=l79 lab=bot_an[5:0]}
C {lab_pin.sym} 360 630 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MRPBP[5:0] w=4.5u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l81 lab=bot_bp[5:0]}
C {lab_pin.sym} 700 600 0 0 {name=l82 lab=gp_bp[5:0]}
C {lab_pin.sym} 740 570 0 1 {name=l83 lab=vrefp}
C {lab_pin.sym} 740 600 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=MRNBP[5:0] w=3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l85 lab=bot_bp[5:0]}
C {lab_pin.sym} 1060 600 0 0 {name=l86 lab=gn_bp[5:0]}
C {lab_pin.sym} 1100 630 0 1 {name=l87 lab=vrefn}
C {lab_pin.sym} 1100 600 0 1 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 600 0 0 {name=CS1BP[5:0] w=9.2e-6 l=9.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1440 570 0 1 {name=l89 lab=top_bp}
C {lab_pin.sym} 1440 630 0 1 {name=l90 lab=bot_bp[5:0]}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CS2BP[5:0] w=9.2e-6 l=9.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=l91 lab=top_bp}
C {lab_pin.sym} 1800 630 0 1 {name=l92 lab=bot_bp[5:0]}
C {sg13g2_pr/cap_cmim.sym} 2160 600 0 0 {name=CFBP[2:0] w=9.2e-6 l=9.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2160 570 0 1 {name=l93 lab=top_bp}
C {lab_pin.sym} 2160 630 0 1 {name=l94 lab=fb_bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 600 0 0 {name=MTBP w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 570 0 1 {name=l95 lab=top_bp}
C {lab_pin.sym} 2500 600 0 0 {name=l96 lab=f2e}
C {lab_pin.sym} 2540 630 0 1 {name=l97 lab=vcmi}
C {lab_pin.sym} 2540 600 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MRBP w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l99 lab=fb_bp}
C {lab_pin.sym} -20 800 0 0 {name=l100 lab=f2e}
C {lab_pin.sym} 20 830 0 1 {name=l101 lab=vcmi}
C {lab_pin.sym} 20 800 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=MCBP w=16u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l103 lab=top_bp}
C {lab_pin.sym} 340 800 0 0 {name=l104 lab=f1}
C {lab_pin.sym} 380 830 0 1 {name=l105 lab=sum_p}
C {lab_pin.sym} 380 800 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MNFBP w=24u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l107 lab=res_p}
C {lab_pin.sym} 700 800 0 0 {name=l108 lab=f1}
C {lab_pin.sym} 740 830 0 1 {name=l109 lab=fb_bp}
C {lab_pin.sym} 740 800 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 800 0 0 {name=MPFBP w=24u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 1 {name=l111 lab=res_p}
C {lab_pin.sym} 1060 800 0 0 {name=l112 lab=f1b}
C {lab_pin.sym} 1100 770 0 1 {name=l113 lab=fb_bp}
C {lab_pin.sym} 1100 800 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1440 800 0 0 {name=CWBPT C=45f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1440 770 0 1 {name=l115 lab=top_bp}
C {lab_pin.sym} 1440 830 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 800 0 0 {name=CWBPF C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 770 0 1 {name=l117 lab=fb_bp}
C {lab_pin.sym} 1800 830 0 1 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 800 0 0 {name=CWBPB[5:0] C=7.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2160 770 0 1 {name=l119 lab=bot_bp[5:0]}
C {lab_pin.sym} 2160 830 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 800 0 0 {name=MRPBN[5:0] w=4.5u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 830 0 1 {name=l121 lab=bot_bn[5:0]}
C {lab_pin.sym} 2500 800 0 0 {name=l122 lab=gp_bn[5:0]}
C {lab_pin.sym} 2540 770 0 1 {name=l123 lab=vrefp}
C {lab_pin.sym} 2540 800 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MRNBN[5:0] w=3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l125 lab=bot_bn[5:0]}
C {lab_pin.sym} -20 1000 0 0 {name=l126 lab=gn_bn[5:0]}
C {lab_pin.sym} 20 1030 0 1 {name=l127 lab=vrefn}
C {lab_pin.sym} 20 1000 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 1000 0 0 {name=CS1BN[5:0] w=9.2e-6 l=9.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 970 0 1 {name=l129 lab=top_bn}
C {lab_pin.sym} 360 1030 0 1 {name=l130 lab=bot_bn[5:0]}
C {sg13g2_pr/cap_cmim.sym} 720 1000 0 0 {name=CS2BN[5:0] w=9.2e-6 l=9.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l131 lab=top_bn}
C {lab_pin.sym} 720 1030 0 1 {name=l132 lab=bot_bn[5:0]}
C {sg13g2_pr/cap_cmim.sym} 1080 1000 0 0 {name=CFBN[2:0] w=9.2e-6 l=9.2e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 970 0 1 {name=l133 lab=top_bn}
C {lab_pin.sym} 1080 1030 0 1 {name=l134 lab=fb_bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=MTBN w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l135 lab=top_bn}
C {lab_pin.sym} 1420 1000 0 0 {name=l136 lab=f2e}
C {lab_pin.sym} 1460 1030 0 1 {name=l137 lab=vcmi}
C {lab_pin.sym} 1460 1000 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MRBN w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l139 lab=fb_bn}
C {lab_pin.sym} 1780 1000 0 0 {name=l140 lab=f2e}
C {lab_pin.sym} 1820 1030 0 1 {name=l141 lab=vcmi}
C {lab_pin.sym} 1820 1000 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1000 0 0 {name=MCBN w=16u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 970 0 1 {name=l143 lab=top_bn}
C {lab_pin.sym} 2140 1000 0 0 {name=l144 lab=f1}
C {lab_pin.sym} 2180 1030 0 1 {name=l145 lab=sum_n}
C {lab_pin.sym} 2180 1000 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1000 0 0 {name=MNFBN w=24u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 970 0 1 {name=l147 lab=res_n}
C {lab_pin.sym} 2500 1000 0 0 {name=l148 lab=f1}
C {lab_pin.sym} 2540 1030 0 1 {name=l149 lab=fb_bn}
C {lab_pin.sym} 2540 1000 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPFBN w=24u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l151 lab=res_n}
C {lab_pin.sym} -20 1200 0 0 {name=l152 lab=f1b}
C {lab_pin.sym} 20 1170 0 1 {name=l153 lab=fb_bn}
C {lab_pin.sym} 20 1200 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 360 1200 0 0 {name=CWBNT C=45f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 1170 0 1 {name=l155 lab=top_bn}
C {lab_pin.sym} 360 1230 0 1 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1200 0 0 {name=CWBNF C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l157 lab=fb_bn}
C {lab_pin.sym} 720 1230 0 1 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 1200 0 0 {name=CWBNB[5:0] C=7.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 1170 0 1 {name=l159 lab=bot_bn[5:0]}
C {lab_pin.sym} 1080 1230 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=MEQ w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l161 lab=sum_p}
C {lab_pin.sym} 1420 1200 0 0 {name=l162 lab=eq}
C {lab_pin.sym} 1460 1230 0 1 {name=l163 lab=sum_n}
C {lab_pin.sym} 1460 1200 0 1 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=CWSP C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 1 {name=l165 lab=sum_p}
C {lab_pin.sym} 1800 1230 0 1 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 1200 0 0 {name=CWSN C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2160 1170 0 1 {name=l167 lab=sum_n}
C {lab_pin.sym} 2160 1230 0 1 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2520 1200 0 0 {name=CWRP C=45f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l169 lab=res_p}
C {lab_pin.sym} 2520 1230 0 1 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CWRN C=45f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l171 lab=res_n}
C {lab_pin.sym} 0 1430 0 1 {name=l172 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dynamic latch holds 100 ns} 40 45 0 0 0.2 0.2 {}
T {closes as the amplify phase starts} 400 45 0 0 0.2 0.2 {}
T {PMOS gate low: VREFP} 40 245 0 0 0.2 0.2 {}
T {NMOS gate high: VREFN} 40 445 0 0 0.2 0.2 {}
T {L 0.3u for Vth, 0.79 V source at slow_cold} 1480 445 0 0 0.2 0.2 {}
T {L 0.3u: 0.67 V of drive at slow_cold} 1840 445 0 0 0.2 0.2 {}
T {unit 7.5 um: 86 fF} 2200 445 0 0 0.2 0.2 {}
T {Cs/Cf = 12/3 for a gain of 4} 40 645 0 0 0.2 0.2 {}
T {opens first: sampling instant} 400 645 0 0 0.2 0.2 {}
T {resets Cf with the top plate} 760 645 0 0 0.2 0.2 {}
T {0.25 V node, plain NMOS} 1120 645 0 0 0.2 0.2 {}
T {mid-rail TG, 1.5 kohm at slow_cold} 1480 645 0 0 0.2 0.2 {}
T {summing node wiring} 2200 645 0 0 0.2 0.2 {}
T {clears the charge carried between channels} 1480 2245 0 0 0.2 0.2 {}
T {OTA output wiring} 2560 2245 0 0 0.2 0.2 {}
T {phase high: channel b} 400 2445 0 0 0.2 0.2 {}
T {drives the logic input} 1840 2445 0 0 0.2 0.2 {}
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
C {ipin.sym} -200 360 0 0 {name=p13 lab=q[5:0]}
C {iopin.sym} -200 390 0 0 {name=p14 lab=bot_ap[5:0]}
C {iopin.sym} -200 420 0 0 {name=p15 lab=bot_an[5:0]}
C {iopin.sym} -200 450 0 0 {name=p16 lab=bot_bp[5:0]}
C {iopin.sym} -200 480 0 0 {name=p17 lab=bot_bn[5:0]}
C {iopin.sym} -200 510 0 0 {name=p18 lab=sum_p}
C {iopin.sym} -200 540 0 0 {name=p19 lab=sum_n}
C {iopin.sym} -200 570 0 0 {name=p20 lab=res_p}
C {iopin.sym} -200 600 0 0 {name=p21 lab=res_n}
C {opin.sym} -200 630 0 0 {name=p22 lab=d[5:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MLP1A[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=lp_a[5:0]}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q[5:0]}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MLP2A[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=x_a[5:0]}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=f2}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=lp_a[5:0]}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MLN2A[5:0] w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=x_a[5:0]}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=f2b}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=ln_a[5:0]}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MLN1A[5:0] w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=ln_a[5:0]}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=q[5:0]}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MLP3A[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=d_a[5:0]}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=x_a[5:0]}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MLN3A[5:0] w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=d_a[5:0]}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=x_a[5:0]}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MLP4A[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 30 0 1 {name=l25 lab=db_a[5:0]}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=d_a[5:0]}
C {lab_pin.sym} 2180 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MLN4A[5:0] w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 lab=db_a[5:0]}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=d_a[5:0]}
C {lab_pin.sym} 2540 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPAGPA[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=gp_ap[5:0]}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=f2}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 200 0 0 {name=MPBGPA[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l37 lab=gp_ap[5:0]}
C {lab_pin.sym} 340 200 0 0 {name=l38 lab=d_a[5:0]}
C {lab_pin.sym} 380 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 380 200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MNAGPA[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l41 lab=gp_ap[5:0]}
C {lab_pin.sym} 700 200 0 0 {name=l42 lab=f2}
C {lab_pin.sym} 740 230 0 1 {name=l43 lab=gpx_ap[5:0]}
C {lab_pin.sym} 740 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 0 0 {name=MNBGPA[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l45 lab=gpx_ap[5:0]}
C {lab_pin.sym} 1060 200 0 0 {name=l46 lab=d_a[5:0]}
C {lab_pin.sym} 1100 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1100 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MPAGNA[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l49 lab=gp_an[5:0]}
C {lab_pin.sym} 1420 200 0 0 {name=l50 lab=f2}
C {lab_pin.sym} 1460 170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1460 200 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPBGNA[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l53 lab=gp_an[5:0]}
C {lab_pin.sym} 1780 200 0 0 {name=l54 lab=db_a[5:0]}
C {lab_pin.sym} 1820 170 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1820 200 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 200 0 0 {name=MNAGNA[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 170 0 1 {name=l57 lab=gp_an[5:0]}
C {lab_pin.sym} 2140 200 0 0 {name=l58 lab=f2}
C {lab_pin.sym} 2180 230 0 1 {name=l59 lab=gpx_an[5:0]}
C {lab_pin.sym} 2180 200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 200 0 0 {name=MNBGNA[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 170 0 1 {name=l61 lab=gpx_an[5:0]}
C {lab_pin.sym} 2500 200 0 0 {name=l62 lab=db_a[5:0]}
C {lab_pin.sym} 2540 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2540 200 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPIPA[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=gn_ap[5:0]}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=gp_an[5:0]}
C {lab_pin.sym} 20 370 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 400 0 0 {name=MNIPA[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l69 lab=gn_ap[5:0]}
C {lab_pin.sym} 340 400 0 0 {name=l70 lab=gp_an[5:0]}
C {lab_pin.sym} 380 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 380 400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MPINA[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 430 0 1 {name=l73 lab=gn_an[5:0]}
C {lab_pin.sym} 700 400 0 0 {name=l74 lab=gp_ap[5:0]}
C {lab_pin.sym} 740 370 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 740 400 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 0 {name=MNINA[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l77 lab=gn_an[5:0]}
C {lab_pin.sym} 1060 400 0 0 {name=l78 lab=gp_ap[5:0]}
C {lab_pin.sym} 1100 430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MRPAP[5:0] w=3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 430 0 1 {name=l81 lab=bot_ap[5:0]}
C {lab_pin.sym} 1420 400 0 0 {name=l82 lab=gp_ap[5:0]}
C {lab_pin.sym} 1460 370 0 1 {name=l83 lab=vrefp}
C {lab_pin.sym} 1460 400 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MRNAP[5:0] w=2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l85 lab=bot_ap[5:0]}
C {lab_pin.sym} 1780 400 0 0 {name=l86 lab=gn_ap[5:0]}
C {lab_pin.sym} 1820 430 0 1 {name=l87 lab=vrefn}
C {lab_pin.sym} 1820 400 0 1 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 400 0 0 {name=CS1AP[5:0] w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2160 370 0 1 {name=l89 lab=top_ap}
C {lab_pin.sym} 2160 430 0 1 {name=l90 lab=bot_ap[5:0]}
C {sg13g2_pr/cap_cmim.sym} 2520 400 0 0 {name=CS2AP[5:0] w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l91 lab=top_ap}
C {lab_pin.sym} 2520 430 0 1 {name=l92 lab=bot_ap[5:0]}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CFAP[2:0] w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l93 lab=top_ap}
C {lab_pin.sym} 0 630 0 1 {name=l94 lab=fb_ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=MTAP w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l95 lab=top_ap}
C {lab_pin.sym} 340 600 0 0 {name=l96 lab=f1e}
C {lab_pin.sym} 380 630 0 1 {name=l97 lab=vcmi}
C {lab_pin.sym} 380 600 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MRAP w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l99 lab=fb_ap}
C {lab_pin.sym} 700 600 0 0 {name=l100 lab=f1e}
C {lab_pin.sym} 740 630 0 1 {name=l101 lab=vcmi}
C {lab_pin.sym} 740 600 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=MCAP w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l103 lab=top_ap}
C {lab_pin.sym} 1060 600 0 0 {name=l104 lab=f2}
C {lab_pin.sym} 1100 630 0 1 {name=l105 lab=sum_p}
C {lab_pin.sym} 1100 600 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=MNFAP w=16u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l107 lab=res_p}
C {lab_pin.sym} 1420 600 0 0 {name=l108 lab=f2}
C {lab_pin.sym} 1460 630 0 1 {name=l109 lab=fb_ap}
C {lab_pin.sym} 1460 600 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MPFAP w=16u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l111 lab=res_p}
C {lab_pin.sym} 1780 600 0 0 {name=l112 lab=f2b}
C {lab_pin.sym} 1820 570 0 1 {name=l113 lab=fb_ap}
C {lab_pin.sym} 1820 600 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2160 600 0 0 {name=CWAPT C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2160 570 0 1 {name=l115 lab=top_ap}
C {lab_pin.sym} 2160 630 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2520 600 0 0 {name=CWAPF C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l117 lab=fb_ap}
C {lab_pin.sym} 2520 630 0 1 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CWAPB[5:0] C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l119 lab=bot_ap[5:0]}
C {lab_pin.sym} 0 830 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 800 0 0 {name=MRPAN[5:0] w=3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 830 0 1 {name=l121 lab=bot_an[5:0]}
C {lab_pin.sym} 340 800 0 0 {name=l122 lab=gp_an[5:0]}
C {lab_pin.sym} 380 770 0 1 {name=l123 lab=vrefp}
C {lab_pin.sym} 380 800 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MRNAN[5:0] w=2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l125 lab=bot_an[5:0]}
C {lab_pin.sym} 700 800 0 0 {name=l126 lab=gn_an[5:0]}
C {lab_pin.sym} 740 830 0 1 {name=l127 lab=vrefn}
C {lab_pin.sym} 740 800 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 800 0 0 {name=CS1AN[5:0] w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 770 0 1 {name=l129 lab=top_an}
C {lab_pin.sym} 1080 830 0 1 {name=l130 lab=bot_an[5:0]}
C {sg13g2_pr/cap_cmim.sym} 1440 800 0 0 {name=CS2AN[5:0] w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1440 770 0 1 {name=l131 lab=top_an}
C {lab_pin.sym} 1440 830 0 1 {name=l132 lab=bot_an[5:0]}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CFAN[2:0] w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 770 0 1 {name=l133 lab=top_an}
C {lab_pin.sym} 1800 830 0 1 {name=l134 lab=fb_an}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 800 0 0 {name=MTAN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 770 0 1 {name=l135 lab=top_an}
C {lab_pin.sym} 2140 800 0 0 {name=l136 lab=f1e}
C {lab_pin.sym} 2180 830 0 1 {name=l137 lab=vcmi}
C {lab_pin.sym} 2180 800 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 800 0 0 {name=MRAN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 770 0 1 {name=l139 lab=fb_an}
C {lab_pin.sym} 2500 800 0 0 {name=l140 lab=f1e}
C {lab_pin.sym} 2540 830 0 1 {name=l141 lab=vcmi}
C {lab_pin.sym} 2540 800 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MCAN w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l143 lab=top_an}
C {lab_pin.sym} -20 1000 0 0 {name=l144 lab=f2}
C {lab_pin.sym} 20 1030 0 1 {name=l145 lab=sum_n}
C {lab_pin.sym} 20 1000 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1000 0 0 {name=MNFAN w=16u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 970 0 1 {name=l147 lab=res_n}
C {lab_pin.sym} 340 1000 0 0 {name=l148 lab=f2}
C {lab_pin.sym} 380 1030 0 1 {name=l149 lab=fb_an}
C {lab_pin.sym} 380 1000 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MPFAN w=16u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1030 0 1 {name=l151 lab=res_n}
C {lab_pin.sym} 700 1000 0 0 {name=l152 lab=f2b}
C {lab_pin.sym} 740 970 0 1 {name=l153 lab=fb_an}
C {lab_pin.sym} 740 1000 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1080 1000 0 0 {name=CWANT C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 970 0 1 {name=l155 lab=top_an}
C {lab_pin.sym} 1080 1030 0 1 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 1000 0 0 {name=CWANF C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1440 970 0 1 {name=l157 lab=fb_an}
C {lab_pin.sym} 1440 1030 0 1 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1000 0 0 {name=CWANB[5:0] C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l159 lab=bot_an[5:0]}
C {lab_pin.sym} 1800 1030 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1000 0 0 {name=MLP1B[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1030 0 1 {name=l161 lab=lp_b[5:0]}
C {lab_pin.sym} 2140 1000 0 0 {name=l162 lab=q[5:0]}
C {lab_pin.sym} 2180 970 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2180 1000 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1000 0 0 {name=MLP2B[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1030 0 1 {name=l165 lab=x_b[5:0]}
C {lab_pin.sym} 2500 1000 0 0 {name=l166 lab=f1}
C {lab_pin.sym} 2540 970 0 1 {name=l167 lab=lp_b[5:0]}
C {lab_pin.sym} 2540 1000 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MLN2B[5:0] w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l169 lab=x_b[5:0]}
C {lab_pin.sym} -20 1200 0 0 {name=l170 lab=f1b}
C {lab_pin.sym} 20 1230 0 1 {name=l171 lab=ln_b[5:0]}
C {lab_pin.sym} 20 1200 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1200 0 0 {name=MLN1B[5:0] w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l173 lab=ln_b[5:0]}
C {lab_pin.sym} 340 1200 0 0 {name=l174 lab=q[5:0]}
C {lab_pin.sym} 380 1230 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 380 1200 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MLP3B[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1230 0 1 {name=l177 lab=d_b[5:0]}
C {lab_pin.sym} 700 1200 0 0 {name=l178 lab=x_b[5:0]}
C {lab_pin.sym} 740 1170 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 740 1200 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1200 0 0 {name=MLN3B[5:0] w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l181 lab=d_b[5:0]}
C {lab_pin.sym} 1060 1200 0 0 {name=l182 lab=x_b[5:0]}
C {lab_pin.sym} 1100 1230 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1100 1200 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=MLP4B[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1230 0 1 {name=l185 lab=db_b[5:0]}
C {lab_pin.sym} 1420 1200 0 0 {name=l186 lab=d_b[5:0]}
C {lab_pin.sym} 1460 1170 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1460 1200 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MLN4B[5:0] w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l189 lab=db_b[5:0]}
C {lab_pin.sym} 1780 1200 0 0 {name=l190 lab=d_b[5:0]}
C {lab_pin.sym} 1820 1230 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1820 1200 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1200 0 0 {name=MPAGPB[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1230 0 1 {name=l193 lab=gp_bp[5:0]}
C {lab_pin.sym} 2140 1200 0 0 {name=l194 lab=f1}
C {lab_pin.sym} 2180 1170 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2180 1200 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1200 0 0 {name=MPBGPB[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1230 0 1 {name=l197 lab=gp_bp[5:0]}
C {lab_pin.sym} 2500 1200 0 0 {name=l198 lab=d_b[5:0]}
C {lab_pin.sym} 2540 1170 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2540 1200 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNAGPB[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l201 lab=gp_bp[5:0]}
C {lab_pin.sym} -20 1400 0 0 {name=l202 lab=f1}
C {lab_pin.sym} 20 1430 0 1 {name=l203 lab=gpx_bp[5:0]}
C {lab_pin.sym} 20 1400 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1400 0 0 {name=MNBGPB[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1370 0 1 {name=l205 lab=gpx_bp[5:0]}
C {lab_pin.sym} 340 1400 0 0 {name=l206 lab=d_b[5:0]}
C {lab_pin.sym} 380 1430 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 380 1400 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=MPAGNB[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1430 0 1 {name=l209 lab=gp_bn[5:0]}
C {lab_pin.sym} 700 1400 0 0 {name=l210 lab=f1}
C {lab_pin.sym} 740 1370 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 740 1400 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1400 0 0 {name=MPBGNB[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1430 0 1 {name=l213 lab=gp_bn[5:0]}
C {lab_pin.sym} 1060 1400 0 0 {name=l214 lab=db_b[5:0]}
C {lab_pin.sym} 1100 1370 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1100 1400 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1400 0 0 {name=MNAGNB[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 1 {name=l217 lab=gp_bn[5:0]}
C {lab_pin.sym} 1420 1400 0 0 {name=l218 lab=f1}
C {lab_pin.sym} 1460 1430 0 1 {name=l219 lab=gpx_bn[5:0]}
C {lab_pin.sym} 1460 1400 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MNBGNB[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l221 lab=gpx_bn[5:0]}
C {lab_pin.sym} 1780 1400 0 0 {name=l222 lab=db_b[5:0]}
C {lab_pin.sym} 1820 1430 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1820 1400 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1400 0 0 {name=MPIPB[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1430 0 1 {name=l225 lab=gn_bp[5:0]}
C {lab_pin.sym} 2140 1400 0 0 {name=l226 lab=gp_bn[5:0]}
C {lab_pin.sym} 2180 1370 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 2180 1400 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1400 0 0 {name=MNIPB[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1370 0 1 {name=l229 lab=gn_bp[5:0]}
C {lab_pin.sym} 2500 1400 0 0 {name=l230 lab=gp_bn[5:0]}
C {lab_pin.sym} 2540 1430 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2540 1400 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPINB[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l233 lab=gn_bn[5:0]}
C {lab_pin.sym} -20 1600 0 0 {name=l234 lab=gp_bp[5:0]}
C {lab_pin.sym} 20 1570 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1600 0 0 {name=MNINB[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1570 0 1 {name=l237 lab=gn_bn[5:0]}
C {lab_pin.sym} 340 1600 0 0 {name=l238 lab=gp_bp[5:0]}
C {lab_pin.sym} 380 1630 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 380 1600 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1600 0 0 {name=MRPBP[5:0] w=3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1630 0 1 {name=l241 lab=bot_bp[5:0]}
C {lab_pin.sym} 700 1600 0 0 {name=l242 lab=gp_bp[5:0]}
C {lab_pin.sym} 740 1570 0 1 {name=l243 lab=vrefp}
C {lab_pin.sym} 740 1600 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1600 0 0 {name=MRNBP[5:0] w=2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1570 0 1 {name=l245 lab=bot_bp[5:0]}
C {lab_pin.sym} 1060 1600 0 0 {name=l246 lab=gn_bp[5:0]}
C {lab_pin.sym} 1100 1630 0 1 {name=l247 lab=vrefn}
C {lab_pin.sym} 1100 1600 0 1 {name=l248 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1600 0 0 {name=CS1BP[5:0] w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1440 1570 0 1 {name=l249 lab=top_bp}
C {lab_pin.sym} 1440 1630 0 1 {name=l250 lab=bot_bp[5:0]}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=CS2BP[5:0] w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 1 {name=l251 lab=top_bp}
C {lab_pin.sym} 1800 1630 0 1 {name=l252 lab=bot_bp[5:0]}
C {sg13g2_pr/cap_cmim.sym} 2160 1600 0 0 {name=CFBP[2:0] w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2160 1570 0 1 {name=l253 lab=top_bp}
C {lab_pin.sym} 2160 1630 0 1 {name=l254 lab=fb_bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1600 0 0 {name=MTBP w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1570 0 1 {name=l255 lab=top_bp}
C {lab_pin.sym} 2500 1600 0 0 {name=l256 lab=f2e}
C {lab_pin.sym} 2540 1630 0 1 {name=l257 lab=vcmi}
C {lab_pin.sym} 2540 1600 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MRBP w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l259 lab=fb_bp}
C {lab_pin.sym} -20 1800 0 0 {name=l260 lab=f2e}
C {lab_pin.sym} 20 1830 0 1 {name=l261 lab=vcmi}
C {lab_pin.sym} 20 1800 0 1 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1800 0 0 {name=MCBP w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1770 0 1 {name=l263 lab=top_bp}
C {lab_pin.sym} 340 1800 0 0 {name=l264 lab=f1}
C {lab_pin.sym} 380 1830 0 1 {name=l265 lab=sum_p}
C {lab_pin.sym} 380 1800 0 1 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1800 0 0 {name=MNFBP w=16u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1770 0 1 {name=l267 lab=res_p}
C {lab_pin.sym} 700 1800 0 0 {name=l268 lab=f1}
C {lab_pin.sym} 740 1830 0 1 {name=l269 lab=fb_bp}
C {lab_pin.sym} 740 1800 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1800 0 0 {name=MPFBP w=16u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1830 0 1 {name=l271 lab=res_p}
C {lab_pin.sym} 1060 1800 0 0 {name=l272 lab=f1b}
C {lab_pin.sym} 1100 1770 0 1 {name=l273 lab=fb_bp}
C {lab_pin.sym} 1100 1800 0 1 {name=l274 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1440 1800 0 0 {name=CWBPT C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1440 1770 0 1 {name=l275 lab=top_bp}
C {lab_pin.sym} 1440 1830 0 1 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1800 0 0 {name=CWBPF C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 1 {name=l277 lab=fb_bp}
C {lab_pin.sym} 1800 1830 0 1 {name=l278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 1800 0 0 {name=CWBPB[5:0] C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2160 1770 0 1 {name=l279 lab=bot_bp[5:0]}
C {lab_pin.sym} 2160 1830 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1800 0 0 {name=MRPBN[5:0] w=3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1830 0 1 {name=l281 lab=bot_bn[5:0]}
C {lab_pin.sym} 2500 1800 0 0 {name=l282 lab=gp_bn[5:0]}
C {lab_pin.sym} 2540 1770 0 1 {name=l283 lab=vrefp}
C {lab_pin.sym} 2540 1800 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MRNBN[5:0] w=2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l285 lab=bot_bn[5:0]}
C {lab_pin.sym} -20 2000 0 0 {name=l286 lab=gn_bn[5:0]}
C {lab_pin.sym} 20 2030 0 1 {name=l287 lab=vrefn}
C {lab_pin.sym} 20 2000 0 1 {name=l288 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2000 0 0 {name=CS1BN[5:0] w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 1970 0 1 {name=l289 lab=top_bn}
C {lab_pin.sym} 360 2030 0 1 {name=l290 lab=bot_bn[5:0]}
C {sg13g2_pr/cap_cmim.sym} 720 2000 0 0 {name=CS2BN[5:0] w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 1970 0 1 {name=l291 lab=top_bn}
C {lab_pin.sym} 720 2030 0 1 {name=l292 lab=bot_bn[5:0]}
C {sg13g2_pr/cap_cmim.sym} 1080 2000 0 0 {name=CFBN[2:0] w=7.5e-6 l=7.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 1970 0 1 {name=l293 lab=top_bn}
C {lab_pin.sym} 1080 2030 0 1 {name=l294 lab=fb_bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2000 0 0 {name=MTBN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 1 {name=l295 lab=top_bn}
C {lab_pin.sym} 1420 2000 0 0 {name=l296 lab=f2e}
C {lab_pin.sym} 1460 2030 0 1 {name=l297 lab=vcmi}
C {lab_pin.sym} 1460 2000 0 1 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MRBN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l299 lab=fb_bn}
C {lab_pin.sym} 1780 2000 0 0 {name=l300 lab=f2e}
C {lab_pin.sym} 1820 2030 0 1 {name=l301 lab=vcmi}
C {lab_pin.sym} 1820 2000 0 1 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2000 0 0 {name=MCBN w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1970 0 1 {name=l303 lab=top_bn}
C {lab_pin.sym} 2140 2000 0 0 {name=l304 lab=f1}
C {lab_pin.sym} 2180 2030 0 1 {name=l305 lab=sum_n}
C {lab_pin.sym} 2180 2000 0 1 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2000 0 0 {name=MNFBN w=16u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1970 0 1 {name=l307 lab=res_n}
C {lab_pin.sym} 2500 2000 0 0 {name=l308 lab=f1}
C {lab_pin.sym} 2540 2030 0 1 {name=l309 lab=fb_bn}
C {lab_pin.sym} 2540 2000 0 1 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPFBN w=16u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l311 lab=res_n}
C {lab_pin.sym} -20 2200 0 0 {name=l312 lab=f1b}
C {lab_pin.sym} 20 2170 0 1 {name=l313 lab=fb_bn}
C {lab_pin.sym} 20 2200 0 1 {name=l314 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 360 2200 0 0 {name=CWBNT C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 2170 0 1 {name=l315 lab=top_bn}
C {lab_pin.sym} 360 2230 0 1 {name=l316 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2200 0 0 {name=CWBNF C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 2170 0 1 {name=l317 lab=fb_bn}
C {lab_pin.sym} 720 2230 0 1 {name=l318 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 2200 0 0 {name=CWBNB[5:0] C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 2170 0 1 {name=l319 lab=bot_bn[5:0]}
C {lab_pin.sym} 1080 2230 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2200 0 0 {name=MEQ w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2170 0 1 {name=l321 lab=sum_p}
C {lab_pin.sym} 1420 2200 0 0 {name=l322 lab=eq}
C {lab_pin.sym} 1460 2230 0 1 {name=l323 lab=sum_n}
C {lab_pin.sym} 1460 2200 0 1 {name=l324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2200 0 0 {name=CWSP C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 2170 0 1 {name=l325 lab=sum_p}
C {lab_pin.sym} 1800 2230 0 1 {name=l326 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 2200 0 0 {name=CWSN C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2160 2170 0 1 {name=l327 lab=sum_n}
C {lab_pin.sym} 2160 2230 0 1 {name=l328 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2520 2200 0 0 {name=CWRP C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2520 2170 0 1 {name=l329 lab=res_p}
C {lab_pin.sym} 2520 2230 0 1 {name=l330 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CWRN C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l331 lab=res_n}
C {lab_pin.sym} 0 2430 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2400 0 0 {name=MNMXB[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2370 0 1 {name=l333 lab=dm[5:0]}
C {lab_pin.sym} 340 2400 0 0 {name=l334 lab=f1}
C {lab_pin.sym} 380 2430 0 1 {name=l335 lab=db_b[5:0]}
C {lab_pin.sym} 380 2400 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2400 0 0 {name=MPMXB[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2430 0 1 {name=l337 lab=dm[5:0]}
C {lab_pin.sym} 700 2400 0 0 {name=l338 lab=f1b}
C {lab_pin.sym} 740 2370 0 1 {name=l339 lab=db_b[5:0]}
C {lab_pin.sym} 740 2400 0 1 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2400 0 0 {name=MNMXA[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2370 0 1 {name=l341 lab=dm[5:0]}
C {lab_pin.sym} 1060 2400 0 0 {name=l342 lab=f1b}
C {lab_pin.sym} 1100 2430 0 1 {name=l343 lab=db_a[5:0]}
C {lab_pin.sym} 1100 2400 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2400 0 0 {name=MPMXA[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2430 0 1 {name=l345 lab=dm[5:0]}
C {lab_pin.sym} 1420 2400 0 0 {name=l346 lab=f1}
C {lab_pin.sym} 1460 2370 0 1 {name=l347 lab=db_a[5:0]}
C {lab_pin.sym} 1460 2400 0 1 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=MPOUT[5:0] w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2430 0 1 {name=l349 lab=d[5:0]}
C {lab_pin.sym} 1780 2400 0 0 {name=l350 lab=dm[5:0]}
C {lab_pin.sym} 1820 2370 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 1820 2400 0 1 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2400 0 0 {name=MNOUT[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 2370 0 1 {name=l353 lab=d[5:0]}
C {lab_pin.sym} 2140 2400 0 0 {name=l354 lab=dm[5:0]}
C {lab_pin.sym} 2180 2430 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 2180 2400 0 1 {name=l356 lab=vss}

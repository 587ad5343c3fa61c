v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decision latches and switch drivers} 40 -340 0 0 0.4 0.4 {}
T {Each latch is a bare transmission gate. q stays steady from the decision until the next strobe, about 0.5 ns} 40 -290 0 0 0.2 0.2 {}
T {before the amplify phase ends, so the held node sees no voltage across the gate until then. The six NAND} 40 -265 0 0 0.2 0.2 {}
T {gates of a channel share their f2 (or f1) NMOS and the six NOR gates their f2b (or f1b) PMOS, each six} 40 -240 0 0 0.2 0.2 {}
T {units wide, since all six switch on the same phase edge.} 40 -215 0 0 0.2 0.2 {}
T {latch: closes as the amplify phase starts} 40 45 0 0 0.2 0.2 {}
T {minimum TG: q is steady while it holds} 400 45 0 0 0.2 0.2 {}
T {PMOS gate low: VREFP} 760 45 0 0 0.2 0.2 {}
T {1u: 12 fF of switch gate} 1120 45 0 0 0.2 0.2 {}
T {1u in series with the shared NMOS} 1480 45 0 0 0.2 0.2 {}
T {shared by six gates: 6u} 1840 45 0 0 0.2 0.2 {}
T {shared by six gates: 6u} 2200 45 0 0 0.2 0.2 {}
T {NMOS gate high: VREFN} 2560 45 0 0 0.2 0.2 {}
T {the idle channel holds its gate low} 40 245 0 0 0.2 0.2 {}
T {0.5u: 9 fF of switch gate} 400 245 0 0 0.2 0.2 {}
T {other side, same decision} 760 245 0 0 0.2 0.2 {}
T {d: the amplifying channel's decision} 1480 645 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 60 0 0 {name=p3 lab=f1}
C {ipin.sym} -200 90 0 0 {name=p4 lab=f1b}
C {ipin.sym} -200 120 0 0 {name=p5 lab=f2}
C {ipin.sym} -200 150 0 0 {name=p6 lab=f2b}
C {ipin.sym} -200 180 0 0 {name=p7 lab=q[5:0]}
C {opin.sym} -200 210 0 0 {name=p8 lab=gp_ap[5:0]}
C {opin.sym} -200 240 0 0 {name=p9 lab=gn_ap[5:0]}
C {opin.sym} -200 270 0 0 {name=p10 lab=gp_an[5:0]}
C {opin.sym} -200 300 0 0 {name=p11 lab=gn_an[5:0]}
C {opin.sym} -200 330 0 0 {name=p12 lab=gp_bp[5:0]}
C {opin.sym} -200 360 0 0 {name=p13 lab=gn_bp[5:0]}
C {opin.sym} -200 390 0 0 {name=p14 lab=gp_bn[5:0]}
C {opin.sym} -200 420 0 0 {name=p15 lab=gn_bn[5:0]}
C {opin.sym} -200 450 0 0 {name=p16 lab=d[5:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNLA[5:0] w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x_a[5:0]}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=f2b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=q[5:0]}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MPLA[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=x_a[5:0]}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=f2}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=q[5:0]}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MPPA1[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=gp_ap[5:0]}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=f2}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MPPA2[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=gp_ap[5:0]}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=x_a[5:0]}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MNPA2[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=gp_ap[5:0]}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=x_a[5:0]}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=nand_a}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNPA1 w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=nand_a}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=f2}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MPNA2 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 30 0 1 {name=l25 lab=nor_a}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=f2b}
C {lab_pin.sym} 2180 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=MPNA1[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 30 0 1 {name=l29 lab=gn_ap[5:0]}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=x_a[5:0]}
C {lab_pin.sym} 2540 -30 0 1 {name=l31 lab=nor_a}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNNA1[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=gn_ap[5:0]}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=f2b}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=MNNA2[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l37 lab=gn_ap[5:0]}
C {lab_pin.sym} 340 200 0 0 {name=l38 lab=x_a[5:0]}
C {lab_pin.sym} 380 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 380 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MPIAN[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l41 lab=gn_an[5:0]}
C {lab_pin.sym} 700 200 0 0 {name=l42 lab=gp_ap[5:0]}
C {lab_pin.sym} 740 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 740 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 0 0 {name=MNIAN[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l45 lab=gn_an[5:0]}
C {lab_pin.sym} 1060 200 0 0 {name=l46 lab=gp_ap[5:0]}
C {lab_pin.sym} 1100 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1100 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MPIAP[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l49 lab=gp_an[5:0]}
C {lab_pin.sym} 1420 200 0 0 {name=l50 lab=gn_ap[5:0]}
C {lab_pin.sym} 1460 170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1460 200 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNIAP[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l53 lab=gp_an[5:0]}
C {lab_pin.sym} 1780 200 0 0 {name=l54 lab=gn_ap[5:0]}
C {lab_pin.sym} 1820 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 200 0 0 {name=MNLB[5:0] w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 170 0 1 {name=l57 lab=x_b[5:0]}
C {lab_pin.sym} 2140 200 0 0 {name=l58 lab=f1b}
C {lab_pin.sym} 2180 230 0 1 {name=l59 lab=q[5:0]}
C {lab_pin.sym} 2180 200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 200 0 0 {name=MPLB[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 230 0 1 {name=l61 lab=x_b[5:0]}
C {lab_pin.sym} 2500 200 0 0 {name=l62 lab=f1}
C {lab_pin.sym} 2540 170 0 1 {name=l63 lab=q[5:0]}
C {lab_pin.sym} 2540 200 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPPB1[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l65 lab=gp_bp[5:0]}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=f1}
C {lab_pin.sym} 20 370 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 400 0 0 {name=MPPB2[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 430 0 1 {name=l69 lab=gp_bp[5:0]}
C {lab_pin.sym} 340 400 0 0 {name=l70 lab=x_b[5:0]}
C {lab_pin.sym} 380 370 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 380 400 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MNPB2[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l73 lab=gp_bp[5:0]}
C {lab_pin.sym} 700 400 0 0 {name=l74 lab=x_b[5:0]}
C {lab_pin.sym} 740 430 0 1 {name=l75 lab=nand_b}
C {lab_pin.sym} 740 400 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 0 {name=MNPB1 w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l77 lab=nand_b}
C {lab_pin.sym} 1060 400 0 0 {name=l78 lab=f1}
C {lab_pin.sym} 1100 430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MPNB2 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 430 0 1 {name=l81 lab=nor_b}
C {lab_pin.sym} 1420 400 0 0 {name=l82 lab=f1b}
C {lab_pin.sym} 1460 370 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1460 400 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPNB1[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l85 lab=gn_bp[5:0]}
C {lab_pin.sym} 1780 400 0 0 {name=l86 lab=x_b[5:0]}
C {lab_pin.sym} 1820 370 0 1 {name=l87 lab=nor_b}
C {lab_pin.sym} 1820 400 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 400 0 0 {name=MNNB1[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 370 0 1 {name=l89 lab=gn_bp[5:0]}
C {lab_pin.sym} 2140 400 0 0 {name=l90 lab=f1b}
C {lab_pin.sym} 2180 430 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2180 400 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 400 0 0 {name=MNNB2[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 370 0 1 {name=l93 lab=gn_bp[5:0]}
C {lab_pin.sym} 2500 400 0 0 {name=l94 lab=x_b[5:0]}
C {lab_pin.sym} 2540 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2540 400 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPIBN[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=gn_bn[5:0]}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=gp_bp[5:0]}
C {lab_pin.sym} 20 570 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=MNIBN[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l101 lab=gn_bn[5:0]}
C {lab_pin.sym} 340 600 0 0 {name=l102 lab=gp_bp[5:0]}
C {lab_pin.sym} 380 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 380 600 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MPIBP[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l105 lab=gp_bn[5:0]}
C {lab_pin.sym} 700 600 0 0 {name=l106 lab=gn_bp[5:0]}
C {lab_pin.sym} 740 570 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 740 600 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=MNIBP[5:0] w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l109 lab=gp_bn[5:0]}
C {lab_pin.sym} 1060 600 0 0 {name=l110 lab=gn_bp[5:0]}
C {lab_pin.sym} 1100 630 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1100 600 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MPOA[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l113 lab=d[5:0]}
C {lab_pin.sym} 1420 600 0 0 {name=l114 lab=gp_ap[5:0]}
C {lab_pin.sym} 1460 570 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1460 600 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MPOB[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l117 lab=d[5:0]}
C {lab_pin.sym} 1780 600 0 0 {name=l118 lab=gp_bp[5:0]}
C {lab_pin.sym} 1820 570 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1820 600 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 600 0 0 {name=MNOA[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 570 0 1 {name=l121 lab=d[5:0]}
C {lab_pin.sym} 2140 600 0 0 {name=l122 lab=gp_ap[5:0]}
C {lab_pin.sym} 2180 630 0 1 {name=l123 lab=nd[5:0]}
C {lab_pin.sym} 2180 600 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 600 0 0 {name=MNOB[5:0] w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 570 0 1 {name=l125 lab=nd[5:0]}
C {lab_pin.sym} 2500 600 0 0 {name=l126 lab=gp_bp[5:0]}
C {lab_pin.sym} 2540 630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2540 600 0 1 {name=l128 lab=vss}

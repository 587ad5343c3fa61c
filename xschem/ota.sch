v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} -60 -1100 0 0 0.3 0.3 {}
T {diode for the external 10 uA, L=1u for mirror accuracy} -60 -1050 0 0 0.2 0.2 {}
T {5 uA for the cascode bias} 420 -1050 0 0 0.2 0.2 {}
T {29 kohm, 0.15 V above a cascode Vgs} 460 -750 0 0 0.2 0.2 {}
T {same density as the cascodes} 420 -450 0 0 0.2 0.2 {}
T {5 uA for the load replica} 900 -1050 0 0 0.2 0.2 {}
T {same cascode as the loads} 900 -750 0 0 0.2 0.2 {}
T {one fixed-load finger, seen at the load Vds} 900 -450 0 0 0.2 0.2 {}
T {First stage} 1380 -1100 0 0 0.3 0.3 {}
T {150 uA, 0.15 V headroom kept at slow_cold} 1380 -1050 0 0 0.2 0.2 {}
T {weak inversion for gm, own n-well} 1380 -750 0 0 0.2 0.2 {}
T {cascode, the lv NMOS has a low ro} 1380 -450 0 0 0.2 0.2 {}
T {30 uA of the 75, six replica fingers} 1380 -150 0 0 0.2 0.2 {}
T {45 uA, sets the first-stage common mode, mirrored by Mdrive. More gm here lets the Miller caps load the CMFB loop less} 1620 150 0 0 0.2 0.2 {}
T {about 400 kohm, little load on the first stage} 1380 450 0 0 0.2 0.2 {}
T {0.15 pF: first_cm follows the common mode at once, not with the 200 kohm RC} 1620 450 0 0 0.2 0.2 {}
T {Second stage} 2340 -1100 0 0 0.3 0.3 {}
T {about 75 uA fixed, L=3u for ro and a small Vds error against its replica} 2340 -1050 0 0 0.2 0.2 {}
T {about 60 uA from the CMFB for loop gm, L=0.5u keeps the gate small against the sense caps} 2340 -1350 0 0 0.2 0.2 {}
T {cascode for gain at 0.35 V out} 2340 -750 0 0 0.2 0.2 {}
T {3.2 times Mloadcm: 135 uA} 2340 -450 0 0 0.2 0.2 {}
T {about 480 ohm, zero into the left half plane} 2380 -150 0 0 0.2 0.2 {}
T {0.75 pF, 1.5 times the first cut} 2380 150 0 0 0.2 0.2 {}
T {CMFB reference} 3300 -1100 0 0 0.3 0.3 {}
T {1/16 of Msource} 3300 -1050 0 0 0.2 0.2 {}
T {1/16 of Mcontrol, diode} 3780 -1050 0 0 0.2 0.2 {}
T {1/16 of Mdrivecasc} 3300 -750 0 0 0.2 0.2 {}
T {1/16 of Mdrive, at the first-stage common mode} 3300 -450 0 0 0.2 0.2 {}
T {cm_reference is the control gate at which the outputs carry exactly the drive current} 3300 -250 0 0 0.2 0.2 {}
T {Reset from the sampling instant until the new channel is connected} 3300 0 0 0 0.3 0.3 {}
T {boosted gates: first_out rests at 0.34 to 0.44 V and the outputs at 0.6 V, where a plain gate is weak at slow_cold} 3300 50 0 0 0.2 0.2 {}
T {open after f1 or f2 has risen, so the new channel meets a state free of the old residue} 3300 80 0 0 0.2 0.2 {}
T {six 2.2u devices in parallel in each cell: about 140 ohm at slow_cold} 3300 110 0 0 0.2 0.2 {}
T {Switched-capacitor CMFB} -60 700 0 0 0.3 0.3 {}
T {set 1 senses on f2, set 2 on f1; the bottom plates drive the control gates of the output sources} -60 730 0 0 0.2 0.2 {}
T {three units: 0.26 pF against the control gates} -60 750 0 0 0.2 0.2 {}
T {1u: its channel charge follows the output swing, 24 kohm at slow_cold} 900 750 0 0 0.2 0.2 {}
T {L=0.3u passes 0.35..0.9 V at slow_cold, 2u limits injection} 1860 750 0 0 0.2 0.2 {}
T {Estimated wire loads} -60 2050 0 0 0.3 0.3 {}
C {iopin.sym} -400 -1200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -1160 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -1120 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -1080 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -1040 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -1000 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -960 0 0 {name=p7 lab=sensep}
C {ipin.sym} -400 -920 0 0 {name=p8 lab=sensen}
C {ipin.sym} -400 -880 0 0 {name=p9 lab=vcm}
C {iopin.sym} -400 -840 0 1 {name=p10 lab=ibias}
C {ipin.sym} -400 -800 0 0 {name=p11 lab=f1}
C {ipin.sym} -400 -760 0 0 {name=p12 lab=f1b}
C {ipin.sym} -400 -720 0 0 {name=p13 lab=f2}
C {ipin.sym} -400 -680 0 0 {name=p14 lab=f2b}
C {ipin.sym} -400 -640 0 0 {name=p15 lab=reset}
C {ipin.sym} -400 -600 0 0 {name=p16 lab=resetb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=Mbias l=1.0u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -1000 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -970 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -1030 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -1000 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -1000 0 0 {name=Mcascodefeed l=1.0u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -1000 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 500 -970 0 1 {name=l6 lab=cascode_bias}
C {lab_pin.sym} 500 -1030 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 500 -1000 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/rppd.sym} 520 -700 0 0 {name=Rcascode w=0.5e-6 l=57.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -730 0 0 {name=l9 lab=cascode_bias}
C {lab_pin.sym} 520 -670 0 0 {name=l10 lab=cascode_ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -400 0 0 {name=Mcascodediode l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -400 0 0 {name=l11 lab=cascode_ref}
C {lab_pin.sym} 500 -430 0 1 {name=l12 lab=cascode_ref}
C {lab_pin.sym} 500 -370 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 500 -400 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -1000 0 0 {name=Mloadfeed l=1.0u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -1000 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 980 -970 0 1 {name=l16 lab=load_bias}
C {lab_pin.sym} 980 -1030 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 980 -1000 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -700 0 0 {name=Mloadreplicacasc l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -700 0 0 {name=l19 lab=cascode_bias}
C {lab_pin.sym} 980 -730 0 1 {name=l20 lab=load_bias}
C {lab_pin.sym} 980 -670 0 1 {name=l21 lab=replica_mid}
C {lab_pin.sym} 980 -700 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -400 0 0 {name=Mloadreplica l=1.0u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -400 0 0 {name=l23 lab=load_bias}
C {lab_pin.sym} 980 -430 0 1 {name=l24 lab=replica_mid}
C {lab_pin.sym} 980 -370 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 980 -400 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -1000 0 0 {name=Mtail l=1.0u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -1000 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 1460 -970 0 1 {name=l28 lab=tail}
C {lab_pin.sym} 1460 -1030 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1460 -1000 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -700 0 0 {name=Minp l=0.3u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -700 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 1460 -670 0 1 {name=l32 lab=first_outp}
C {lab_pin.sym} 1460 -730 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 1460 -700 0 1 {name=l34 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -700 0 0 {name=Minn l=0.3u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -700 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 1940 -670 0 1 {name=l36 lab=first_outn}
C {lab_pin.sym} 1940 -730 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 1940 -700 0 1 {name=l38 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -400 0 0 {name=Mloadcascp l=0.5u w=75u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -400 0 0 {name=l39 lab=cascode_bias}
C {lab_pin.sym} 1460 -430 0 1 {name=l40 lab=first_outp}
C {lab_pin.sym} 1460 -370 0 1 {name=l41 lab=load_mid_p}
C {lab_pin.sym} 1460 -400 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -400 0 0 {name=Mloadcascn l=0.5u w=75u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -400 0 0 {name=l43 lab=cascode_bias}
C {lab_pin.sym} 1940 -430 0 1 {name=l44 lab=first_outn}
C {lab_pin.sym} 1940 -370 0 1 {name=l45 lab=load_mid_n}
C {lab_pin.sym} 1940 -400 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -100 0 0 {name=Mloadfixp l=1.0u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -100 0 0 {name=l47 lab=load_bias}
C {lab_pin.sym} 1460 -130 0 1 {name=l48 lab=load_mid_p}
C {lab_pin.sym} 1460 -70 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1460 -100 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -100 0 0 {name=Mloadfixn l=1.0u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -100 0 0 {name=l51 lab=load_bias}
C {lab_pin.sym} 1940 -130 0 1 {name=l52 lab=load_mid_n}
C {lab_pin.sym} 1940 -70 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1940 -100 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=Mloadcmp l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 200 0 0 {name=l55 lab=first_cm}
C {lab_pin.sym} 1700 170 0 1 {name=l56 lab=load_mid_p}
C {lab_pin.sym} 1700 230 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1700 200 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 200 0 0 {name=Mloadcmn l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 200 0 0 {name=l59 lab=first_cm}
C {lab_pin.sym} 2180 170 0 1 {name=l60 lab=load_mid_n}
C {lab_pin.sym} 2180 230 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2180 200 0 1 {name=l62 lab=vss}
C {sg13g2_pr/rhigh.sym} 1440 500 0 0 {name=Rfirstp w=0.5e-6 l=150e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 470 0 0 {name=l63 lab=first_outp}
C {lab_pin.sym} 1440 530 0 0 {name=l64 lab=first_cm}
C {sg13g2_pr/rhigh.sym} 1920 500 0 0 {name=Rfirstn w=0.5e-6 l=150e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 470 0 0 {name=l65 lab=first_outn}
C {lab_pin.sym} 1920 530 0 0 {name=l66 lab=first_cm}
C {sg13g2_pr/cap_cmim.sym} 1680 500 0 0 {name=Cfirstp model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 470 0 0 {name=l67 lab=first_outp}
C {lab_pin.sym} 1680 530 0 0 {name=l68 lab=first_cm}
C {sg13g2_pr/cap_cmim.sym} 2160 500 0 0 {name=Cfirstn model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 470 0 0 {name=l69 lab=first_outn}
C {lab_pin.sym} 2160 530 0 0 {name=l70 lab=first_cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1000 0 0 {name=Msourcep l=3.0u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -1000 0 0 {name=l71 lab=ibias}
C {lab_pin.sym} 2420 -970 0 1 {name=l72 lab=outp}
C {lab_pin.sym} 2420 -1030 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2420 -1000 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1300 0 0 {name=Mcontrolp l=0.5u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -1300 0 0 {name=l75 lab=cm_control}
C {lab_pin.sym} 2420 -1270 0 1 {name=l76 lab=outp}
C {lab_pin.sym} 2420 -1330 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2420 -1300 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -700 0 0 {name=Mdrivecascp l=0.5u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -700 0 0 {name=l79 lab=cascode_bias}
C {lab_pin.sym} 2420 -730 0 1 {name=l80 lab=outp}
C {lab_pin.sym} 2420 -670 0 1 {name=l81 lab=drive_mid_p}
C {lab_pin.sym} 2420 -700 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=Mdrivep l=0.3u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=l83 lab=first_outp}
C {lab_pin.sym} 2420 -430 0 1 {name=l84 lab=drive_mid_p}
C {lab_pin.sym} 2420 -370 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2420 -400 0 1 {name=l86 lab=vss}
C {sg13g2_pr/rppd.sym} 2440 -100 0 0 {name=Rzerop w=1.5e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 -130 0 0 {name=l87 lab=first_outp}
C {lab_pin.sym} 2440 -70 0 0 {name=l88 lab=miller_p}
C {sg13g2_pr/cap_cmim.sym} 2440 200 0 0 {name=Cmillerp model=cap_cmim w=23.6e-6 l=23.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2440 170 0 0 {name=l89 lab=miller_p}
C {lab_pin.sym} 2440 230 0 0 {name=l90 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -1000 0 0 {name=Msourcen l=3.0u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 -1000 0 0 {name=l91 lab=ibias}
C {lab_pin.sym} 2900 -970 0 1 {name=l92 lab=outn}
C {lab_pin.sym} 2900 -1030 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2900 -1000 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -1300 0 0 {name=Mcontroln l=0.5u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 -1300 0 0 {name=l95 lab=cm_control}
C {lab_pin.sym} 2900 -1270 0 1 {name=l96 lab=outn}
C {lab_pin.sym} 2900 -1330 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2900 -1300 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -700 0 0 {name=Mdrivecascn l=0.5u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -700 0 0 {name=l99 lab=cascode_bias}
C {lab_pin.sym} 2900 -730 0 1 {name=l100 lab=outn}
C {lab_pin.sym} 2900 -670 0 1 {name=l101 lab=drive_mid_n}
C {lab_pin.sym} 2900 -700 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -400 0 0 {name=Mdriven l=0.3u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -400 0 0 {name=l103 lab=first_outn}
C {lab_pin.sym} 2900 -430 0 1 {name=l104 lab=drive_mid_n}
C {lab_pin.sym} 2900 -370 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2900 -400 0 1 {name=l106 lab=vss}
C {sg13g2_pr/rppd.sym} 2920 -100 0 0 {name=Rzeron w=1.5e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 -130 0 0 {name=l107 lab=first_outn}
C {lab_pin.sym} 2920 -70 0 0 {name=l108 lab=miller_n}
C {sg13g2_pr/cap_cmim.sym} 2920 200 0 0 {name=Cmillern model=cap_cmim w=23.6e-6 l=23.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2920 170 0 0 {name=l109 lab=miller_n}
C {lab_pin.sym} 2920 230 0 0 {name=l110 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -1000 0 0 {name=Mreplicafixed l=3.0u w=12.57u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 -1000 0 0 {name=l111 lab=ibias}
C {lab_pin.sym} 3380 -970 0 1 {name=l112 lab=cm_reference}
C {lab_pin.sym} 3380 -1030 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 3380 -1000 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 -1000 0 0 {name=Mreplicacontrol l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -1000 0 0 {name=l115 lab=cm_reference}
C {lab_pin.sym} 3860 -970 0 1 {name=l116 lab=cm_reference}
C {lab_pin.sym} 3860 -1030 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 3860 -1000 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -700 0 0 {name=Mreplicacasc l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 -700 0 0 {name=l119 lab=cascode_bias}
C {lab_pin.sym} 3380 -730 0 1 {name=l120 lab=cm_reference}
C {lab_pin.sym} 3380 -670 0 1 {name=l121 lab=reference_mid}
C {lab_pin.sym} 3380 -700 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -400 0 0 {name=Mreplicadrive l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 -400 0 0 {name=l123 lab=first_cm}
C {lab_pin.sym} 3380 -430 0 1 {name=l124 lab=reference_mid}
C {lab_pin.sym} 3380 -370 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 3380 -400 0 1 {name=l126 lab=vss}
C {bootstrap_switch.sym} 3400 200 0 0 {name=xresetfirst}
C {lab_pin.sym} 3250 120 0 0 {name=l127 lab=reset}
C {lab_pin.sym} 3250 140 0 0 {name=l128 lab=resetb}
C {lab_pin.sym} 3550 120 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 3550 140 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 3550 160 0 1 {name=l131 lab=first_outp}
C {lab_pin.sym} 3550 180 0 1 {name=l132 lab=first_outn}
C {lab_pin.sym} 3550 200 0 1 {name=l133 lab=first_outn}
C {lab_pin.sym} 3550 220 0 1 {name=l134 lab=first_outn}
C {lab_pin.sym} 3550 240 0 1 {name=l135 lab=first_outn}
C {lab_pin.sym} 3550 260 0 1 {name=l136 lab=first_outn}
C {lab_pin.sym} 3550 280 0 1 {name=l137 lab=first_outn}
C {bootstrap_switch.sym} 3900 200 0 0 {name=xresetout}
C {lab_pin.sym} 3750 120 0 0 {name=l138 lab=reset}
C {lab_pin.sym} 3750 140 0 0 {name=l139 lab=resetb}
C {lab_pin.sym} 4050 120 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 4050 140 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 4050 160 0 1 {name=l142 lab=outp}
C {lab_pin.sym} 4050 180 0 1 {name=l143 lab=outn}
C {lab_pin.sym} 4050 200 0 1 {name=l144 lab=outn}
C {lab_pin.sym} 4050 220 0 1 {name=l145 lab=outn}
C {lab_pin.sym} 4050 240 0 1 {name=l146 lab=outn}
C {lab_pin.sym} 4050 260 0 1 {name=l147 lab=outn}
C {lab_pin.sym} 4050 280 0 1 {name=l148 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Ccm1p model=cap_cmim w=7.5e-6 l=7.5e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l149 lab=cm1_top_p}
C {lab_pin.sym} 0 830 0 0 {name=l150 lab=cm1_bottom_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=Ssense1pn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 800 0 0 {name=l151 lab=f2}
C {lab_pin.sym} 980 770 0 1 {name=l152 lab=sensep}
C {lab_pin.sym} 980 830 0 1 {name=l153 lab=cm1_top_p}
C {lab_pin.sym} 980 800 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 800 0 0 {name=Ssense1pp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 800 0 0 {name=l155 lab=f2b}
C {lab_pin.sym} 1180 830 0 1 {name=l156 lab=cm1_top_p}
C {lab_pin.sym} 1180 770 0 1 {name=l157 lab=sensep}
C {lab_pin.sym} 1180 800 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=Sctrl1pn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 800 0 0 {name=l159 lab=f2}
C {lab_pin.sym} 1940 770 0 1 {name=l160 lab=cm1_bottom_p}
C {lab_pin.sym} 1940 830 0 1 {name=l161 lab=cm_control}
C {lab_pin.sym} 1940 800 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 800 0 0 {name=Sctrl1pp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 800 0 0 {name=l163 lab=f2b}
C {lab_pin.sym} 2140 830 0 1 {name=l164 lab=cm_control}
C {lab_pin.sym} 2140 770 0 1 {name=l165 lab=cm1_bottom_p}
C {lab_pin.sym} 2140 800 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 800 0 0 {name=Svcm1pn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 800 0 0 {name=l167 lab=f1}
C {lab_pin.sym} 2900 770 0 1 {name=l168 lab=vcm}
C {lab_pin.sym} 2900 830 0 1 {name=l169 lab=cm1_top_p}
C {lab_pin.sym} 2900 800 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 800 0 0 {name=Svcm1pp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 800 0 0 {name=l171 lab=f1b}
C {lab_pin.sym} 3100 830 0 1 {name=l172 lab=cm1_top_p}
C {lab_pin.sym} 3100 770 0 1 {name=l173 lab=vcm}
C {lab_pin.sym} 3100 800 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 800 0 0 {name=Sref1pn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 800 0 0 {name=l175 lab=f1}
C {lab_pin.sym} 3860 770 0 1 {name=l176 lab=cm1_bottom_p}
C {lab_pin.sym} 3860 830 0 1 {name=l177 lab=cm_reference}
C {lab_pin.sym} 3860 800 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 800 0 0 {name=Sref1pp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 800 0 0 {name=l179 lab=f1b}
C {lab_pin.sym} 4060 830 0 1 {name=l180 lab=cm_reference}
C {lab_pin.sym} 4060 770 0 1 {name=l181 lab=cm1_bottom_p}
C {lab_pin.sym} 4060 800 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=Ccm1n model=cap_cmim w=7.5e-6 l=7.5e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l183 lab=cm1_top_n}
C {lab_pin.sym} 200 830 0 0 {name=l184 lab=cm1_bottom_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1100 0 0 {name=Ssense1nn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1100 0 0 {name=l185 lab=f2}
C {lab_pin.sym} 980 1070 0 1 {name=l186 lab=sensen}
C {lab_pin.sym} 980 1130 0 1 {name=l187 lab=cm1_top_n}
C {lab_pin.sym} 980 1100 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1100 0 0 {name=Ssense1np l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1100 0 0 {name=l189 lab=f2b}
C {lab_pin.sym} 1180 1130 0 1 {name=l190 lab=cm1_top_n}
C {lab_pin.sym} 1180 1070 0 1 {name=l191 lab=sensen}
C {lab_pin.sym} 1180 1100 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1100 0 0 {name=Sctrl1nn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1100 0 0 {name=l193 lab=f2}
C {lab_pin.sym} 1940 1070 0 1 {name=l194 lab=cm1_bottom_n}
C {lab_pin.sym} 1940 1130 0 1 {name=l195 lab=cm_control}
C {lab_pin.sym} 1940 1100 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1100 0 0 {name=Sctrl1np l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1100 0 0 {name=l197 lab=f2b}
C {lab_pin.sym} 2140 1130 0 1 {name=l198 lab=cm_control}
C {lab_pin.sym} 2140 1070 0 1 {name=l199 lab=cm1_bottom_n}
C {lab_pin.sym} 2140 1100 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1100 0 0 {name=Svcm1nn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 1100 0 0 {name=l201 lab=f1}
C {lab_pin.sym} 2900 1070 0 1 {name=l202 lab=vcm}
C {lab_pin.sym} 2900 1130 0 1 {name=l203 lab=cm1_top_n}
C {lab_pin.sym} 2900 1100 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1100 0 0 {name=Svcm1np l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 1100 0 0 {name=l205 lab=f1b}
C {lab_pin.sym} 3100 1130 0 1 {name=l206 lab=cm1_top_n}
C {lab_pin.sym} 3100 1070 0 1 {name=l207 lab=vcm}
C {lab_pin.sym} 3100 1100 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1100 0 0 {name=Sref1nn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1100 0 0 {name=l209 lab=f1}
C {lab_pin.sym} 3860 1070 0 1 {name=l210 lab=cm1_bottom_n}
C {lab_pin.sym} 3860 1130 0 1 {name=l211 lab=cm_reference}
C {lab_pin.sym} 3860 1100 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 1100 0 0 {name=Sref1np l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1100 0 0 {name=l213 lab=f1b}
C {lab_pin.sym} 4060 1130 0 1 {name=l214 lab=cm_reference}
C {lab_pin.sym} 4060 1070 0 1 {name=l215 lab=cm1_bottom_n}
C {lab_pin.sym} 4060 1100 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=Ccm2p model=cap_cmim w=7.5e-6 l=7.5e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l217 lab=cm2_top_p}
C {lab_pin.sym} 0 1430 0 0 {name=l218 lab=cm2_bottom_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1400 0 0 {name=Ssense2pn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1400 0 0 {name=l219 lab=f1}
C {lab_pin.sym} 980 1370 0 1 {name=l220 lab=sensep}
C {lab_pin.sym} 980 1430 0 1 {name=l221 lab=cm2_top_p}
C {lab_pin.sym} 980 1400 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1400 0 0 {name=Ssense2pp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1400 0 0 {name=l223 lab=f1b}
C {lab_pin.sym} 1180 1430 0 1 {name=l224 lab=cm2_top_p}
C {lab_pin.sym} 1180 1370 0 1 {name=l225 lab=sensep}
C {lab_pin.sym} 1180 1400 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1400 0 0 {name=Sctrl2pn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1400 0 0 {name=l227 lab=f1}
C {lab_pin.sym} 1940 1370 0 1 {name=l228 lab=cm2_bottom_p}
C {lab_pin.sym} 1940 1430 0 1 {name=l229 lab=cm_control}
C {lab_pin.sym} 1940 1400 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1400 0 0 {name=Sctrl2pp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1400 0 0 {name=l231 lab=f1b}
C {lab_pin.sym} 2140 1430 0 1 {name=l232 lab=cm_control}
C {lab_pin.sym} 2140 1370 0 1 {name=l233 lab=cm2_bottom_p}
C {lab_pin.sym} 2140 1400 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1400 0 0 {name=Svcm2pn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 1400 0 0 {name=l235 lab=f2}
C {lab_pin.sym} 2900 1370 0 1 {name=l236 lab=vcm}
C {lab_pin.sym} 2900 1430 0 1 {name=l237 lab=cm2_top_p}
C {lab_pin.sym} 2900 1400 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1400 0 0 {name=Svcm2pp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 1400 0 0 {name=l239 lab=f2b}
C {lab_pin.sym} 3100 1430 0 1 {name=l240 lab=cm2_top_p}
C {lab_pin.sym} 3100 1370 0 1 {name=l241 lab=vcm}
C {lab_pin.sym} 3100 1400 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1400 0 0 {name=Sref2pn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1400 0 0 {name=l243 lab=f2}
C {lab_pin.sym} 3860 1370 0 1 {name=l244 lab=cm2_bottom_p}
C {lab_pin.sym} 3860 1430 0 1 {name=l245 lab=cm_reference}
C {lab_pin.sym} 3860 1400 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 1400 0 0 {name=Sref2pp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1400 0 0 {name=l247 lab=f2b}
C {lab_pin.sym} 4060 1430 0 1 {name=l248 lab=cm_reference}
C {lab_pin.sym} 4060 1370 0 1 {name=l249 lab=cm2_bottom_p}
C {lab_pin.sym} 4060 1400 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=Ccm2n model=cap_cmim w=7.5e-6 l=7.5e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l251 lab=cm2_top_n}
C {lab_pin.sym} 200 1430 0 0 {name=l252 lab=cm2_bottom_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1700 0 0 {name=Ssense2nn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1700 0 0 {name=l253 lab=f1}
C {lab_pin.sym} 980 1670 0 1 {name=l254 lab=sensen}
C {lab_pin.sym} 980 1730 0 1 {name=l255 lab=cm2_top_n}
C {lab_pin.sym} 980 1700 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1700 0 0 {name=Ssense2np l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1700 0 0 {name=l257 lab=f1b}
C {lab_pin.sym} 1180 1730 0 1 {name=l258 lab=cm2_top_n}
C {lab_pin.sym} 1180 1670 0 1 {name=l259 lab=sensen}
C {lab_pin.sym} 1180 1700 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1700 0 0 {name=Sctrl2nn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1700 0 0 {name=l261 lab=f1}
C {lab_pin.sym} 1940 1670 0 1 {name=l262 lab=cm2_bottom_n}
C {lab_pin.sym} 1940 1730 0 1 {name=l263 lab=cm_control}
C {lab_pin.sym} 1940 1700 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1700 0 0 {name=Sctrl2np l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1700 0 0 {name=l265 lab=f1b}
C {lab_pin.sym} 2140 1730 0 1 {name=l266 lab=cm_control}
C {lab_pin.sym} 2140 1670 0 1 {name=l267 lab=cm2_bottom_n}
C {lab_pin.sym} 2140 1700 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1700 0 0 {name=Svcm2nn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 1700 0 0 {name=l269 lab=f2}
C {lab_pin.sym} 2900 1670 0 1 {name=l270 lab=vcm}
C {lab_pin.sym} 2900 1730 0 1 {name=l271 lab=cm2_top_n}
C {lab_pin.sym} 2900 1700 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1700 0 0 {name=Svcm2np l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 1700 0 0 {name=l273 lab=f2b}
C {lab_pin.sym} 3100 1730 0 1 {name=l274 lab=cm2_top_n}
C {lab_pin.sym} 3100 1670 0 1 {name=l275 lab=vcm}
C {lab_pin.sym} 3100 1700 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1700 0 0 {name=Sref2nn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1700 0 0 {name=l277 lab=f2}
C {lab_pin.sym} 3860 1670 0 1 {name=l278 lab=cm2_bottom_n}
C {lab_pin.sym} 3860 1730 0 1 {name=l279 lab=cm_reference}
C {lab_pin.sym} 3860 1700 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 1700 0 0 {name=Sref2np l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1700 0 0 {name=l281 lab=f2b}
C {lab_pin.sym} 4060 1730 0 1 {name=l282 lab=cm_reference}
C {lab_pin.sym} 4060 1670 0 1 {name=l283 lab=cm2_bottom_n}
C {lab_pin.sym} 4060 1700 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} -60 2150 0 0 {name=CW_first_outp C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -60 2120 0 0 {name=l285 lab=first_outp}
C {lab_pin.sym} -60 2180 0 0 {name=l286 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2150 0 0 {name=CW_first_outn C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 2120 0 0 {name=l287 lab=first_outn}
C {lab_pin.sym} 300 2180 0 0 {name=l288 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 2150 0 0 {name=CW_tail C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 660 2120 0 0 {name=l289 lab=tail}
C {lab_pin.sym} 660 2180 0 0 {name=l290 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 2150 0 0 {name=CW_first_cm C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1020 2120 0 0 {name=l291 lab=first_cm}
C {lab_pin.sym} 1020 2180 0 0 {name=l292 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 2150 0 0 {name=CW_cm_control C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1380 2120 0 0 {name=l293 lab=cm_control}
C {lab_pin.sym} 1380 2180 0 0 {name=l294 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1740 2150 0 0 {name=CW_cm_reference C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1740 2120 0 0 {name=l295 lab=cm_reference}
C {lab_pin.sym} 1740 2180 0 0 {name=l296 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2150 0 0 {name=CW_outp C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 2120 0 0 {name=l297 lab=outp}
C {lab_pin.sym} 2100 2180 0 0 {name=l298 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2460 2150 0 0 {name=CW_outn C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2460 2120 0 0 {name=l299 lab=outn}
C {lab_pin.sym} 2460 2180 0 0 {name=l300 lab=vss}

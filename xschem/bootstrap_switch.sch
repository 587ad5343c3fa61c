v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer and bottom-plate reset} -80 -120 0 0 0.3 0.3 {}
T {boost core} -80 240 0 0 0.3 0.3 {}
T {boost capacitor, gate kick and parasitics} -80 600 0 0 0.3 0.3 {}
T {segment switches} -80 960 0 0 0.3 0.3 {}
T {holds the clamp source at vdd while on} -60 80 0 0 0.18 0.18 {}
T {sinks the gate charge in 0.2 ns} 460 80 0 0 0.18 0.18 {}
T {loses to Mtrack until the gate falls} 980 80 0 0 0.18 0.18 {}
T {brings boost_top to vdd as the gate falls} -60 440 0 0 0.18 0.18 {}
T {weak, Mstart wins at turn-on} 460 440 0 0 0.18 0.18 {}
T {gate up within 1 ns} 980 440 0 0 0.18 0.18 {}
T {overpowers Mrelease} 1500 440 0 0 0.18 0.18 {}
T {keeps pass_gate at boost_bottom} 2020 440 0 0 0.18 0.18 {}
T {L=0.3u for low Vt, limits Vds at turn-off} 2540 440 0 0 0.18 0.18 {}
T {lifts boost_bottom to vin within 1 ns} 3060 440 0 0 0.18 0.18 {}
T {600 fF, Vgs stays above 0.91 V at slow_cold} -60 800 0 0 0.18 0.18 {}
T {starts the gate fall before Mclamp conducts} 460 800 0 0 0.18 0.18 {}
T {gate route to six segments} 980 800 0 0 0.18 0.18 {}
T {plate and well route} 1500 800 0 0 0.18 0.18 {}
T {850 ohm at slow_cold, bulk at vss} -60 1160 0 0 0.18 0.18 {}
C {iopin.sym} -460 -120 0 1 {name=p1 lab=vdd}
C {iopin.sym} -460 -80 0 1 {name=p2 lab=vss}
C {ipin.sym} -460 -40 0 0 {name=p3 lab=en}
C {ipin.sym} -460 0 0 0 {name=p4 lab=enb}
C {iopin.sym} -460 40 0 1 {name=p5 lab=vin}
C {iopin.sym} -460 80 0 1 {name=p6 lab=out1}
C {iopin.sym} -460 120 0 1 {name=p7 lab=out2}
C {iopin.sym} -460 160 0 1 {name=p8 lab=out3}
C {iopin.sym} -460 200 0 1 {name=p9 lab=out4}
C {iopin.sym} -460 240 0 1 {name=p10 lab=out5}
C {iopin.sym} -460 280 0 1 {name=p11 lab=out6}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mbuffer_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=en_buffered}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mbuffer_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=en_buffered}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Mreset l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=boost_bottom}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=Mcharge l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l13 lab=boost_top}
C {lab_pin.sym} -20 360 0 0 {name=l14 lab=gate_boost}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=boost_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=Mrelease l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 1 {name=l17 lab=pass_gate}
C {lab_pin.sym} 500 360 0 0 {name=l18 lab=gate_boost}
C {lab_pin.sym} 540 330 0 1 {name=l19 lab=boost_top}
C {lab_pin.sym} 540 360 0 1 {name=l20 lab=boost_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 360 0 0 {name=Mconnect l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=l21 lab=gate_boost}
C {lab_pin.sym} 1020 360 0 0 {name=l22 lab=pass_gate}
C {lab_pin.sym} 1060 330 0 1 {name=l23 lab=boost_top}
C {lab_pin.sym} 1060 360 0 1 {name=l24 lab=boost_top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=Mstart l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=l25 lab=pass_gate}
C {lab_pin.sym} 1540 360 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1580 390 0 1 {name=l27 lab=boost_bottom}
C {lab_pin.sym} 1580 360 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 360 0 0 {name=Mhold l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 330 0 1 {name=l29 lab=pass_gate}
C {lab_pin.sym} 2060 360 0 0 {name=l30 lab=gate_boost}
C {lab_pin.sym} 2100 390 0 1 {name=l31 lab=boost_bottom}
C {lab_pin.sym} 2100 360 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 360 0 0 {name=Mclamp l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 330 0 1 {name=l33 lab=gate_boost}
C {lab_pin.sym} 2580 360 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 2620 390 0 1 {name=l35 lab=en_buffered}
C {lab_pin.sym} 2620 360 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 360 0 0 {name=Mtrack l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 330 0 1 {name=l37 lab=boost_bottom}
C {lab_pin.sym} 3100 360 0 0 {name=l38 lab=gate_boost}
C {lab_pin.sym} 3140 390 0 1 {name=l39 lab=vin}
C {lab_pin.sym} 3140 360 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=Cboost w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 690 0 1 {name=l41 lab=boost_top}
C {lab_pin.sym} 0 750 0 1 {name=l42 lab=boost_bottom}
C {sg13g2_pr/cap_cmim.sym} 520 720 0 0 {name=Ckick w=4e-6 l=4e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 690 0 1 {name=l43 lab=gate_boost}
C {lab_pin.sym} 520 750 0 1 {name=l44 lab=en_buffered}
C {sg13g2_pr/cap_cpara.sym} 1040 720 0 0 {name=Cgate_route C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1040 690 0 1 {name=l45 lab=gate_boost}
C {lab_pin.sym} 1040 750 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 720 0 0 {name=Cbottom_route C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1560 690 0 1 {name=l47 lab=boost_bottom}
C {lab_pin.sym} 1560 750 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=Mswitch1 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l52 lab=vin}
C {lab_pin.sym} -20 1080 0 0 {name=l53 lab=gate_boost}
C {lab_pin.sym} 20 1110 0 1 {name=l54 lab=out1}
C {lab_pin.sym} 20 1080 0 1 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1080 0 0 {name=Mswitch2 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1050 0 1 {name=l56 lab=vin}
C {lab_pin.sym} 500 1080 0 0 {name=l57 lab=gate_boost}
C {lab_pin.sym} 540 1110 0 1 {name=l58 lab=out2}
C {lab_pin.sym} 540 1080 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1080 0 0 {name=Mswitch3 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1050 0 1 {name=l60 lab=vin}
C {lab_pin.sym} 1020 1080 0 0 {name=l61 lab=gate_boost}
C {lab_pin.sym} 1060 1110 0 1 {name=l62 lab=out3}
C {lab_pin.sym} 1060 1080 0 1 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1080 0 0 {name=Mswitch4 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1050 0 1 {name=l64 lab=vin}
C {lab_pin.sym} 1540 1080 0 0 {name=l65 lab=gate_boost}
C {lab_pin.sym} 1580 1110 0 1 {name=l66 lab=out4}
C {lab_pin.sym} 1580 1080 0 1 {name=l67 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1080 0 0 {name=Mswitch5 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1050 0 1 {name=l68 lab=vin}
C {lab_pin.sym} 2060 1080 0 0 {name=l69 lab=gate_boost}
C {lab_pin.sym} 2100 1110 0 1 {name=l70 lab=out5}
C {lab_pin.sym} 2100 1080 0 1 {name=l71 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1080 0 0 {name=Mswitch6 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1050 0 1 {name=l72 lab=vin}
C {lab_pin.sym} 2580 1080 0 0 {name=l73 lab=gate_boost}
C {lab_pin.sym} 2620 1110 0 1 {name=l74 lab=out6}
C {lab_pin.sym} 2620 1080 0 1 {name=l75 lab=vss}

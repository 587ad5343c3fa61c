v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode for the bench's 10 uA, long L for matching} 40 45 0 0 0.2 0.2 {}
T {1:1 copy} 400 45 0 0 0.2 0.2 {}
T {NMOS diode of the copy} 760 45 0 0 0.2 0.2 {}
T {sinks 10 uA from the OTA's bias input} 1120 45 0 0 0.2 0.2 {}
T {15 uA into the VCMI diode} 1480 45 0 0 0.2 0.2 {}
T {weak inversion: 0.20 V, 0.28 V at slow_cold} 1840 45 0 0 0.2 0.2 {}
T {2 pF absorbs the top-plate charge at each sampling start} 40 245 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p3 lab=ibias}
C {iopin.sym} -200 90 0 0 {name=p4 lab=iota}
C {opin.sym} -200 120 0 0 {name=p5 lab=vcmi}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M2 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M3 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M4 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=iota}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M5 w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=vcmi}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M6 w=80u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=vcmi}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=vcmi}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 w=36.5e-6 l=36.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l25 lab=vcmi}
C {lab_pin.sym} 0 230 0 1 {name=l26 lab=vss}

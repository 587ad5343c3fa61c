v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.2 kohm, 25 uA from the references} 40 45 0 0 0.2 0.2 {}
T {wide unit for matching} 400 45 0 0 0.2 0.2 {}
T {1.2, 1.7 and 2 pF from the ends inward, sized with the comparator for kickback} 40 445 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vss}
C {opin.sym} -200 90 0 0 {name=p4 lab=tap1}
C {opin.sym} -200 120 0 0 {name=p5 lab=tap3}
C {opin.sym} -200 150 0 0 {name=p6 lab=tap5}
C {opin.sym} -200 180 0 0 {name=p7 lab=tap7}
C {opin.sym} -200 210 0 0 {name=p8 lab=tap9}
C {opin.sym} -200 240 0 0 {name=p9 lab=tap11}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=4.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=tap1}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vrefn}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R2 w=1e-6 l=4.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l3 lab=tap2}
C {lab_pin.sym} 360 30 0 1 {name=l4 lab=tap1}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R3 w=1e-6 l=4.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=tap3}
C {lab_pin.sym} 720 30 0 1 {name=l6 lab=tap2}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R4 w=1e-6 l=4.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l7 lab=tap4}
C {lab_pin.sym} 1080 30 0 1 {name=l8 lab=tap3}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R5 w=1e-6 l=4.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l9 lab=tap5}
C {lab_pin.sym} 1440 30 0 1 {name=l10 lab=tap4}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R6 w=1e-6 l=4.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l11 lab=tap6}
C {lab_pin.sym} 1800 30 0 1 {name=l12 lab=tap5}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R7 w=1e-6 l=4.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l13 lab=tap7}
C {lab_pin.sym} 0 230 0 1 {name=l14 lab=tap6}
C {sg13g2_pr/rppd.sym} 360 200 0 0 {name=R8 w=1e-6 l=4.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l15 lab=tap8}
C {lab_pin.sym} 360 230 0 1 {name=l16 lab=tap7}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R9 w=1e-6 l=4.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l17 lab=tap9}
C {lab_pin.sym} 720 230 0 1 {name=l18 lab=tap8}
C {sg13g2_pr/rppd.sym} 1080 200 0 0 {name=R10 w=1e-6 l=4.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1080 170 0 1 {name=l19 lab=tap10}
C {lab_pin.sym} 1080 230 0 1 {name=l20 lab=tap9}
C {sg13g2_pr/rppd.sym} 1440 200 0 0 {name=R11 w=1e-6 l=4.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1440 170 0 1 {name=l21 lab=tap11}
C {lab_pin.sym} 1440 230 0 1 {name=l22 lab=tap10}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=R12 w=1e-6 l=4.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l23 lab=vrefp}
C {lab_pin.sym} 1800 230 0 1 {name=l24 lab=tap11}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1 w=28.5e-6 l=28.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l25 lab=tap1}
C {lab_pin.sym} 0 430 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 400 0 0 {name=C3 w=33.5e-6 l=33.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l27 lab=tap3}
C {lab_pin.sym} 360 430 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 400 0 0 {name=C5 w=36.4e-6 l=36.4e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l29 lab=tap5}
C {lab_pin.sym} 720 430 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 400 0 0 {name=C7 w=36.4e-6 l=36.4e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 370 0 1 {name=l31 lab=tap7}
C {lab_pin.sym} 1080 430 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 400 0 0 {name=C9 w=33.5e-6 l=33.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1440 370 0 1 {name=l33 lab=tap9}
C {lab_pin.sym} 1440 430 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=C11 w=28.5e-6 l=28.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l35 lab=tap11}
C {lab_pin.sym} 1800 430 0 1 {name=l36 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core: the OTA and both capacitor arrays, drawn as one cell} 40 -340 0 0 0.4 0.4 {}
T {The OTA's inputs and outputs are pins of their own, apart from the summing nodes and the arrays' output} 40 -290 0 0 0.2 0.2 {}
T {nodes. The stage joins each pair by giving both pins one net, and the loop bench breaks the loops there.} 40 -265 0 0 0.2 0.2 {}
T {the OTA's pins: add a label here for each pin it gains} 450 110 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vrefn}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vcmi}
C {ipin.sym} -200 150 0 0 {name=p6 lab=vcm}
C {iopin.sym} -200 180 0 0 {name=p7 lab=iota}
C {ipin.sym} -200 210 0 0 {name=p8 lab=f1}
C {ipin.sym} -200 240 0 0 {name=p9 lab=f1b}
C {ipin.sym} -200 270 0 0 {name=p10 lab=f2}
C {ipin.sym} -200 300 0 0 {name=p11 lab=f2b}
C {ipin.sym} -200 330 0 0 {name=p12 lab=f1e}
C {ipin.sym} -200 360 0 0 {name=p13 lab=f2e}
C {ipin.sym} -200 390 0 0 {name=p14 lab=eq}
C {ipin.sym} -200 420 0 0 {name=p15 lab=gp_ap[5:0]}
C {ipin.sym} -200 450 0 0 {name=p16 lab=gn_ap[5:0]}
C {ipin.sym} -200 480 0 0 {name=p17 lab=gp_an[5:0]}
C {ipin.sym} -200 510 0 0 {name=p18 lab=gn_an[5:0]}
C {ipin.sym} -200 540 0 0 {name=p19 lab=gp_bp[5:0]}
C {ipin.sym} -200 570 0 0 {name=p20 lab=gn_bp[5:0]}
C {ipin.sym} -200 600 0 0 {name=p21 lab=gp_bn[5:0]}
C {ipin.sym} -200 630 0 0 {name=p22 lab=gn_bn[5:0]}
C {iopin.sym} -200 660 0 0 {name=p23 lab=bot_ap[5:0]}
C {iopin.sym} -200 690 0 0 {name=p24 lab=bot_an[5:0]}
C {iopin.sym} -200 720 0 0 {name=p25 lab=bot_bp[5:0]}
C {iopin.sym} -200 750 0 0 {name=p26 lab=bot_bn[5:0]}
C {iopin.sym} -200 780 0 0 {name=p27 lab=sum_p}
C {iopin.sym} -200 810 0 0 {name=p28 lab=sum_n}
C {iopin.sym} -200 840 0 0 {name=p29 lab=res_p}
C {iopin.sym} -200 870 0 0 {name=p30 lab=res_n}
C {ipin.sym} -200 900 0 0 {name=p31 lab=ota_inp}
C {ipin.sym} -200 930 0 0 {name=p32 lab=ota_inn}
C {opin.sym} -200 960 0 0 {name=p33 lab=ota_outp}
C {opin.sym} -200 990 0 0 {name=p34 lab=ota_outn}
C {ipin.sym} -200 1020 0 0 {name=p35 lab=sensep}
C {ipin.sym} -200 1050 0 0 {name=p36 lab=sensen}
C {ipin.sym} -200 1080 0 0 {name=p37 lab=reset}
C {ipin.sym} -200 1110 0 0 {name=p38 lab=resetb}
C {ota.sym} 600 0 0 0 {name=xota}
C {lab_pin.sym} 750 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 750 -40 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 450 -60 0 0 {name=l3 lab=ota_inp}
C {lab_pin.sym} 450 -40 0 0 {name=l4 lab=ota_inn}
C {lab_pin.sym} 750 -20 0 1 {name=l5 lab=ota_outp}
C {lab_pin.sym} 750 0 0 1 {name=l6 lab=ota_outn}
C {lab_pin.sym} 750 40 0 1 {name=l7 lab=sensep}
C {lab_pin.sym} 750 60 0 1 {name=l8 lab=sensen}
C {lab_pin.sym} 450 -20 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 750 20 0 1 {name=l10 lab=iota}
C {lab_pin.sym} 450 0 0 0 {name=l11 lab=f1}
C {lab_pin.sym} 450 20 0 0 {name=l12 lab=f1b}
C {lab_pin.sym} 450 40 0 0 {name=l13 lab=f2}
C {lab_pin.sym} 450 60 0 0 {name=l14 lab=f2b}
C {lab_pin.sym} 450 80 0 0 {name=l80 lab=reset}
C {lab_pin.sym} 450 100 0 0 {name=l81 lab=resetb}
C {mdac_array.sym} 600 600 0 0 {name=xarray}
C {lab_pin.sym} 750 460 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 750 480 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 750 500 0 1 {name=l17 lab=vrefp}
C {lab_pin.sym} 750 520 0 1 {name=l18 lab=vrefn}
C {lab_pin.sym} 750 540 0 1 {name=l19 lab=vcmi}
C {lab_pin.sym} 450 460 0 0 {name=l20 lab=f1}
C {lab_pin.sym} 450 480 0 0 {name=l21 lab=f1b}
C {lab_pin.sym} 450 500 0 0 {name=l22 lab=f2}
C {lab_pin.sym} 450 520 0 0 {name=l23 lab=f2b}
C {lab_pin.sym} 450 540 0 0 {name=l24 lab=f1e}
C {lab_pin.sym} 450 560 0 0 {name=l25 lab=f2e}
C {lab_pin.sym} 450 580 0 0 {name=l26 lab=eq}
C {lab_pin.sym} 450 600 0 0 {name=l27 lab=gp_ap[5:0]}
C {lab_pin.sym} 450 620 0 0 {name=l28 lab=gn_ap[5:0]}
C {lab_pin.sym} 450 640 0 0 {name=l29 lab=gp_an[5:0]}
C {lab_pin.sym} 450 660 0 0 {name=l30 lab=gn_an[5:0]}
C {lab_pin.sym} 450 680 0 0 {name=l31 lab=gp_bp[5:0]}
C {lab_pin.sym} 450 700 0 0 {name=l32 lab=gn_bp[5:0]}
C {lab_pin.sym} 450 720 0 0 {name=l33 lab=gp_bn[5:0]}
C {lab_pin.sym} 450 740 0 0 {name=l34 lab=gn_bn[5:0]}
C {lab_pin.sym} 750 560 0 1 {name=l35 lab=bot_ap[5:0]}
C {lab_pin.sym} 750 580 0 1 {name=l36 lab=bot_an[5:0]}
C {lab_pin.sym} 750 600 0 1 {name=l37 lab=bot_bp[5:0]}
C {lab_pin.sym} 750 620 0 1 {name=l38 lab=bot_bn[5:0]}
C {lab_pin.sym} 750 640 0 1 {name=l39 lab=sum_p}
C {lab_pin.sym} 750 660 0 1 {name=l40 lab=sum_n}
C {lab_pin.sym} 750 680 0 1 {name=l41 lab=res_p}
C {lab_pin.sym} 750 700 0 1 {name=l42 lab=res_n}
